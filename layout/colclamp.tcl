# lavra-scan column clamp: rhigh divider under the vg capacitor, the clamp follower and its enables

set top colclamp
set gds build/layout/colclamp.gds
set marks build/layout/colclamp_marks.gds
drc off
load $top

set via_pad 0.2
source layout/draw.tcl

# Magic leaves an rhigh's nSD (7/0) and EXTBlock (111/0) out of its GDS. They are drawn here
# in a small stream file of our own, which is read back with 'gds readonly true' so that Magic
# copies it into the cell as it stands.
proc marker_gds {file name boxes} {
    set out [open $file wb]
    set record {{out type data} {
        puts -nonewline $out [binary format SuSu [expr {[string length $data] + 4}] $type]$data
    }}
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    if {[string length $name] % 2} {append name "\0"}
    apply $record $out 0x0002 [binary format S 600]
    apply $record $out 0x0102 $stamp
    apply $record $out 0x0206 "marks\0"
    apply $record $out 0x0305 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A54]
    apply $record $out 0x0502 $stamp
    apply $record $out 0x0606 $name
    foreach item $boxes {
        lassign $item layer type x1 y1 x2 y2
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}] x1 y1 x2 y2
        apply $record $out 0x0800 ""
        apply $record $out 0x0D02 [binary format S $layer]
        apply $record $out 0x0E02 [binary format S $type]
        apply $record $out 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        apply $record $out 0x1100 ""
    }
    apply $record $out 0x0700 ""
    apply $record $out 0x0400 ""
    close $out
}

# cell outline
# The width is the pixel's, so the clamp sits at the foot of the column. The capacitor sets it:
# Cvg is drawn 19.4 x 34.02 um, the sheet's 660 um2 in a plate that fits.
set width 20.6
set height 46.3

# ---------------------------------------------------------------- divider
# Rbot and Rtop are one array of 30 unit segments, 10/1 um at a 1.48 um pitch: 10 for Rbot at
# the bottom, 20 for Rtop above, each a snake turned so that both its ends face the transistors.
# Rtop starts one pitch above Rbot's last segment, so the two read as one array with no gap.
# The generator's l counts a bend and its clearance, so l 11.6 draws the sheet's 10 um
# segments (extracted as 10.11 and 10.005 um with b 9 and 19).
set segment 11.6
set res_x [expr {20.33 - $segment - 0.63}]
set rbot_y 1.4
set pitch 1.48
set rtop_y [expr {$rbot_y + 10 * $pitch}]
device rhigh Rbot $res_x $rbot_y w 1 l $segment nx 10 snake 1 bar 0 guard 0
select cell Rbot
rotate 90
device rhigh Rtop $res_x $rtop_y w 1 l $segment nx 20 snake 1 bar 0 guard 0
select cell Rtop
rotate 90
select clear

# The snake generator leaves 0.13 um of its second end bare between the contact head and
# the body, which opens the resistor. Poly fills it, and the snakes are flattened so that
# SalBlock, grown from the body, stops at that poly and keeps 0.2 um from the contacts (Rhi.d).
foreach y0 [list $rbot_y $rtop_y] {
    rect poly [expr {$res_x + 0.3}] $y0 [expr {$res_x + 0.43}] [expr {$y0 + 1.0}]
}
flatten -doinplace Rbot
flatten -doinplace Rtop

# end contacts on metal 2, 0.37 um wide, one on each end segment
proc res_end {y0 index} {
    global res_x pitch
    return [list [expr {$res_x + 0.005}] [expr {$y0 + $index * $pitch + 0.07}] \
        [expr {$res_x + 0.375}] [expr {$y0 + $index * $pitch + 0.93}]]
}
set rbot_low [res_end $rbot_y 0]
set rbot_high [res_end $rbot_y 9]
set rtop_low [res_end $rtop_y 0]
set rtop_high [res_end $rtop_y 19]

# ---------------------------------------------------------------- transistors
# One row above the VSS rail, gate contacts below: Mcl (COL | cd), Men (cd | VDD) and
# Mfr (VDD | cd). The generator places a device by its lower left corner; its strips are
# 0.3 um wide at x0 and at x0 + l + 0.38.
set row_y 1.2
set mcl_x 0.3
set men_x 2.7
set mfr_x 4.9
device sg13_hv_nmos Mcl $mcl_x $row_y w 2 l 1 nf 1 topc 0 botc 1
device sg13_hv_nmos Men $men_x $row_y w 2 l 0.45 nf 1 topc 0 botc 1
device sg13_hv_nmos Mfr $mfr_x $row_y w 2 l 0.45 nf 1 topc 0 botc 1

set strip_top [expr {$row_y + 2.3}]
set gate_y [expr {$row_y + 0.15}]
set mcl_gate [expr {$mcl_x + 0.84}]
set men_gate [expr {$men_x + 0.565}]
set mfr_gate [expr {$mfr_x + 0.565}]

# ---------------------------------------------------------------- VSS
# Rail on a p+ substrate tap under the transistors, which lie inside one ThickGateOx band.
rect m1 0 0 $width 0.8
box values 0.8 0.37 6.2 0.53
sg13g2::hvsubconn_draw
property MASKHINTS_THKOX "0 0 7.0 4.2"

# Rbot's low end straight down to the rail
rect m1 [expr {$res_x + 0.045}] 0.8 [expr {$res_x + 0.335}] [expr {$rbot_y + 0.1}]

# ---------------------------------------------------------------- cd and VDD
# cd: Mcl's right strip and Men's left strip on a metal 1 bridge, Mfr's right strip over a
# metal 3 track. VDD: Men's right strip and Mfr's left strip on a bridge, then up to a metal 3
# track that crosses to the VDD line at the right edge.
rect m1 [expr {$mcl_x + 1.38}] [expr {$strip_top - 0.3}] [expr {$men_x + 0.3}] $strip_top
rect m1 [expr {$men_x + 0.83}] [expr {$strip_top - 0.3}] [expr {$mfr_x + 0.3}] $strip_top

set cd_y 4.3
set vdd_y 5.0
set vdd_x 20.2
foreach x [list [expr {$men_x + 0.15}] [expr {$mfr_x + 0.98}]] {
    rect m2 [expr {$x - 0.1}] $strip_top [expr {$x + 0.1}] $cd_y
    via via2 $x $cd_y
}
rect m3 [expr {$men_x - 0.05}] [expr {$cd_y - 0.15}] [expr {$mfr_x + 1.18}] [expr {$cd_y + 0.15}]

set x [expr {$men_x + 0.98}]
rect m2 [expr {$x - 0.1}] $strip_top [expr {$x + 0.1}] $vdd_y
via via2 $x $vdd_y
rect m3 [expr {$x - 0.2}] [expr {$vdd_y - 0.15}] [expr {$vdd_x + 0.2}] [expr {$vdd_y + 0.15}]
via via2 $vdd_x $vdd_y
rect m2 [expr {$vdd_x - 0.15}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.15}] $height

# Rtop's high end on a metal 3 track to the same line
set x [expr {$res_x + 0.19}]
set y [expr {([lindex $rtop_high 1] + [lindex $rtop_high 3]) / 2}]
via via2 $x $y
rect m3 $x [expr {$y - 0.15}] $vdd_x [expr {$y + 0.15}]
via via2 $vdd_x $y

# ---------------------------------------------------------------- COL
# Mcl's left strip straight up to the top edge, widened to meet the pixel's COL (x 0.1 to 0.4)
set col_x 0.25
rect m2 [expr {$col_x - 0.15}] [expr {$row_y + 1.8}] [expr {$mcl_x + 0.3}] $height

# ---------------------------------------------------------------- vg
# A metal 2 line left of the divider joins Rbot's high end and Rtop's low end, runs down to a
# metal 3 track to Mcl's gate, and up to the island where Cvg's top plate comes down.
set vg_x [expr {$res_x - 0.55}]
rect m2 [expr {$vg_x - 0.15}] [expr {$gate_y - 0.2}] [expr {$vg_x + 0.15}] [lindex $rtop_low 3]
rect m2 [expr {$vg_x - 0.15}] [lindex $rbot_high 1] [lindex $rbot_high 2] [lindex $rtop_low 3]
via via2 $vg_x $gate_y
via via2 $mcl_gate $gate_y
rect m3 $mcl_gate [expr {$gate_y - 0.15}] $vg_x [expr {$gate_y + 0.15}]

# ---------------------------------------------------------------- gates
# CSEL and CRST from the bottom edge, across the rail on metal 2
rect m2 [expr {$men_gate - 0.115}] 0 [expr {$men_gate + 0.115}] [expr {$row_y + 0.1}]
rect m2 [expr {$mfr_gate - 0.115}] 0 [expr {$mfr_gate + 0.115}] [expr {$row_y + 0.1}]

# ---------------------------------------------------------------- Cvg
# Its plate keeps 0.3 um from the top edge, clear of the pixel's Metal5 above. The top plate
# (vg) comes down on a TopMetal1 tab to an island below the plate; the bottom plate (VSS)
# reaches down on a Metal5 tab to a stack on a metal 4 line from the rail.
set plate_y [expr {$height - 0.3 - 35.22}]
device cap_cmim Cvg 0 $plate_y w 19.4 l 34.02 wmax 40 lmax 40

set island_y [expr {$plate_y - 1.0}]
stack $vg_x $island_y 2 5
rect via5 [expr {$vg_x - 0.31}] [expr {$island_y - 0.31}] [expr {$vg_x + 0.31}] [expr {$island_y + 0.31}]
rect m5 [expr {$vg_x - 0.6}] [expr {$island_y - 0.6}] [expr {$vg_x + 0.6}] [expr {$island_y + 0.6}]
rect m6 [expr {$vg_x - 1.0}] [expr {$island_y - 1.0}] [expr {$vg_x + 1.0}] [expr {$plate_y + 1.8}]

set vss_x 15.0
stack $vss_x 0.4 1 4
rect m4 [expr {$vss_x - 0.15}] 0.4 [expr {$vss_x + 0.15}] [expr {$plate_y - 0.3}]
via via4 $vss_x [expr {$plate_y - 0.5}]
rect m5 [expr {$vss_x - 0.5}] [expr {$plate_y - 0.8}] [expr {$vss_x + 0.5}] [expr {$plate_y + 0.1}]

# ---------------------------------------------------------------- nSD and EXTBlock
# Both must equal the pSD that Magic writes (Rhi.b): 0.18 um beyond the poly, over the bodies
# and over the contact heads at the ends.
set res_top [expr {$rtop_y + 20 * $pitch - 0.48}]
set res_box [list [expr {$res_x + 0.45}] [expr {$rbot_y - 0.18}] [expr {$res_x + $segment + 0.81}] [expr {$res_top + 0.18}]]
set marker_boxes {}
foreach box [list $res_box \
        [list [expr {$res_x - 0.18}] [expr {$rbot_y - 0.18}] [expr {$res_x + 0.45}] [expr {$rbot_y + 1.18}]] \
        [list [expr {$res_x - 0.18}] [expr {$rtop_y - $pitch - 0.18}] [expr {$res_x + 0.45}] [expr {$rtop_y + 1.18}]] \
        [list [expr {$res_x - 0.18}] [expr {$res_top - 1.18}] [expr {$res_x + 0.45}] [expr {$res_top + 0.18}]]] {
    lappend marker_boxes [list 7 0 {*}$box] [list 111 0 {*}$box]
}
file mkdir [file dirname $marks]
marker_gds $marks rhigh_marks $marker_boxes
gds readonly true
gds read $marks
load $top
box 0 0 0 0
getcell rhigh_marks

# ---------------------------------------------------------------- ports
load $top
port_label VDD 1 m2 [expr {$vdd_x - 0.15}] [expr {$height - 0.4}] [expr {$vdd_x + 0.15}] $height
port_label VSS 2 m1 0 0 0.8 0.8
port_label CSEL 3 m2 [expr {$men_gate - 0.115}] 0 [expr {$men_gate + 0.115}] 0.4
port_label CRST 4 m2 [expr {$mfr_gate - 0.115}] 0 [expr {$mfr_gate + 0.115}] 0.4
port_label COL 5 m2 [expr {$col_x - 0.15}] [expr {$height - 0.4}] [expr {$col_x + 0.15}] $height

select top cell
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
