# lavra-scan column: sixteen drawn pixels abutted at the row pitch, with DRST, CRST and SMP strapped

set top column
set gds build/layout/column.gds
set rows 16
drc off

# The pixel is taken from its own GDS as it stands, so the column holds exactly the signed-off cell.
gds readonly true
gds read build/layout/pixel.gds

set script [open layout/pixel.tcl]
set text [read $script]
close $script
regexp -line {^set height (\S+)} $text -> height
regexp -line {^set vdd_line_y (\S+)} $text -> vdd_line_y

# each port's labelled rectangle in the pixel (findlabel moves the box, so one must exist)
load pixel
box values 0 0 0 0
foreach name {VDD VRST PD DRST CRST SMP RSEL COL VSS} {
    findlabel $name
    set place($name) [box values]
}

load $top
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc port_label {name index layer rectangle {dy 0}} {
    lassign $rectangle x1 y1 x2 y2
    rect $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- pixels
for {set row 0} {$row < $rows} {incr row} {
    box values 0 [expr {$row * $height}] 0 [expr {$row * $height}]
    getcell pixel child 0 0
    identify Xpix$row
}
set column_top [expr {$rows * $height}]

# ---------------------------------------------------------------- straps
# DRST, CRST and SMP are shared by every row, so a strap joins each row's Metal3 line. They run
# right of the diodes over VRST and VDD, away from COL on the pixel's left side. The strap nearest
# the diodes couples about 0.35 fF onto each PD, so it carries CRST: CRST rises and falls while
# every diode floats, before the sample, and its two kicks cancel.
# DRST runs on Metal5 over a VDD strap between CRST and SMP, because beside SMP on Metal4 it
# coupled 140 fF into it, and its fall to VAB kicked SMP 0.3 V below ground.
set strap_x {CRST 19.31 SMP 20.17 DRST 19.74}
set strap_layer {CRST m4 SMP m4 DRST m5}
set strap_width 0.22
set pad_half 0.35

proc line_y {name row} {
    global place height
    lassign $place($name) x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0 + $row * $height}]
}

foreach {name x} $strap_x {
    set layer [dict get $strap_layer $name]
    rect $layer [expr {$x - $strap_width / 2}] 0 [expr {$x + $strap_width / 2}] $column_top
    for {set row 0} {$row < $rows} {incr row} {
        set y [line_y $name $row]
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$layer eq "m5"} {
            rect m4 [expr {$x - $strap_width / 2}] [expr {$y - $pad_half}] [expr {$x + $strap_width / 2}] [expr {$y + $pad_half}]
            rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# VDD strap, cut round each row's DRST via and tied to the pixel's VDD line in every row
set shield_x [dict get $strap_x DRST]
for {set row 0} {$row < $rows} {incr row} {
    set bottom [expr {[line_y DRST $row] + $pad_half + 0.21}]
    set top [expr {$row < $rows - 1 ? [line_y DRST [expr {$row + 1}]] - $pad_half - 0.21 : $column_top}]
    rect m4 [expr {$shield_x - $strap_width / 2}] $bottom [expr {$shield_x + $strap_width / 2}] $top
    set y [expr {$vdd_line_y + $row * $height}]
    rect via3 [expr {$shield_x - 0.1}] [expr {$y - 0.1}] [expr {$shield_x + 0.1}] [expr {$y + 0.1}]
}

# ---------------------------------------------------------------- ports
# in the order of the column's subcircuit
set top_row [expr {($rows - 1) * $height}]
port_label VDD 1 m2 $place(VDD) $top_row
port_label VRST 2 m2 $place(VRST) $top_row
port_label VSS 3 m1 $place(VSS)
set strap_index {DRST 4 CRST 5 SMP 6}
foreach {name x} $strap_x {
    set edge [list [expr {$x - $strap_width / 2}] [expr {$column_top - 0.6}] [expr {$x + $strap_width / 2}] $column_top]
    port_label $name [dict get $strap_index $name] [dict get $strap_layer $name] $edge
}
for {set row 0} {$row < $rows} {incr row} {
    port_label RSEL$row [expr {7 + $row}] m3 $place(RSEL) [expr {$row * $height}]
    port_label PD$row [expr {7 + $rows + $row}] m1 $place(PD) [expr {$row * $height}]
}
port_label COL [expr {7 + 2 * $rows}] m2 $place(COL) $top_row

select top cell
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
