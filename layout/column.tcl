# lavra-scan column: sixteen drawn pixels abutted at the row pitch, with DRST, CRST and SMP strapped

set top column
set gds build/layout/column.gds
set rows 16
drc off

# The pixel is taken from its own GDS as it stands, so the column holds exactly the signed-off cell.
gds readonly true
gds read build/layout/pixel.gds

set script [open layout/pixel.tcl]
regexp -line {^set height (\S+)} [read $script] -> height
close $script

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
# DRST, CRST and SMP are shared by every row, so a Metal4 strap joins each row's Metal3 line.
# They run right of the diodes, over the VRST and COL lines. The strap nearest the diodes
# couples about 0.35 fF onto each PD, so it carries CRST: CRST rises and falls while every
# diode floats, before the sample, and its two kicks cancel.
set strap_x {CRST 19.35 DRST 19.86 SMP 20.37}
foreach {name x} $strap_x {
    lassign $place($name) x1 y1 x2 y2
    set line_y [expr {($y1 + $y2) / 2.0}]
    rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $column_top
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$line_y + $row * $height}]
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# ---------------------------------------------------------------- ports
# in the order of the column's subcircuit
set top_row [expr {($rows - 1) * $height}]
port_label VDD 1 m2 $place(VDD) $top_row
port_label VRST 2 m2 $place(VRST) $top_row
port_label VSS 3 m1 $place(VSS)
set strap_index {DRST 4 CRST 5 SMP 6}
foreach {name x} $strap_x {
    set edge [list [expr {$x - 0.15}] [expr {$column_top - 0.6}] [expr {$x + 0.15}] $column_top]
    port_label $name [dict get $strap_index $name] m4 $edge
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
