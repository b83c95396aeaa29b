# lavra-scan pixel: photodiode, hold capacitor over the follower, guard ring round the hold switches

set top pixel
set gds build/layout/pixel.gds
drc off
load $top

set via_pad 0.2
source layout/draw.tcl

# a generated device in place of draw.tcl's, moved so that its bounding box is centred on x y
proc device {type name x y args} {
    global top
    load $top
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    load $top
    select cell $name
    set bbox [box values]
    move to [expr {$x - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}] \
        [expr {$y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
    select clear
}

# via with square pads on both metals
# horizontal and vertical wires of a given width
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# pitch
# The row pitch sets how far hold's TopMetal1 tab sits from this diode and the next pixel's,
# and with it most of hold's coupling to the diodes: 0.015 fF in all at 34.6 um, 0.024 fF at
# 33.6 um.
set width 20.6
set height 34.6

# ---------------------------------------------------------------- photodiode
# The generator draws the diode with its p+ ring, whose left, bottom and right sides are
# also the pixel's VSS ring. Its ring is 19.52 um wide, so the diode sits in the corner.
set pd_centre 9.76
device dantenna photodiode $pd_centre $pd_centre w 18.5 l 18.5

# The generator covers the whole diode with contacts, metal 1, via 1 and metal 2, which
# would shade it. One contact is kept, in the corner below the reset switch.
set pd_x 16.45
set pd_y 18.7
set diode [instance list celldef photodiode]
load $diode
box values -9.3 -9.3 9.3 9.3
erase ndic
erase m1
erase via1
erase m2
rect ndiode -9.25 -9.25 9.25 9.25
set contact_x [expr {$pd_x - $pd_centre}]
set contact_y [expr {$pd_y - $pd_centre}]
rect ndic [expr {$contact_x - 0.08}] [expr {$contact_y - 0.08}] [expr {$contact_x + 0.08}] [expr {$contact_y + 0.08}]
load $top
via via1 $pd_x $pd_y

# ---------------------------------------------------------------- VSS ring
# Thin-oxide p+ like the diode's own ring, so the ThickGateOx edge crosses no diffusion.
# The top side keeps its contacts 0.2 um inside, so they clear the next pixel's bottom row.
set ring_top [expr {$height - 0.36}]
rect psd 0 19.22 0.3 $height
rect psd 19.22 19.22 19.52 $height
rect psd 0 $ring_top 19.52 $height
rect psc 0.07 19.8 0.23 [expr {$height - 0.5}]
rect psc 19.29 19.8 19.45 [expr {$height - 0.5}]
rect psc 0.5 [expr {$height - 0.28}] 19.0 [expr {$height - 0.12}]
rect m1 0 0 0.3 $height
rect m1 19.22 0 19.52 $height
rect m1 0 0 19.52 0.3
rect m1 0 $ring_top 19.52 $height

# ---------------------------------------------------------------- columns
# COL over the left ring, VRST over the right ring and VDD beside it. COL is kept on the far
# side of the pixel from VRST and the column's straps, because the flushed reset's edge on VRST
# would otherwise kick it below ground. VDD, static, then lies between this VRST and the next
# column's COL.
set col_x 0.25
set vrst_x 19.37
set vdd_x 20.2
vwire m2 $col_x 0 $height 0.3
vwire m2 $vrst_x 0 $height 0.3
vwire m2 $vdd_x 0 $height 0.4

# ---------------------------------------------------------------- diode reset
# The capacitor's plate covers 14.1 of the 19.5 um above the diode. The switches on PD take the
# strip to its right, so PD, which moves through the whole hold time, keeps its wiring short
# and away from hold's. The ThickGateOx edge passes between Mrst_pd and the diode's ring.
set rpd_x 17.6
set rpd_y 20.65
device sg13_hv_nmos rst_pd $rpd_x $rpd_y w 1 l 0.6 nf 1

# ---------------------------------------------------------------- guard ring
# Msmp above Mrst_h, both with hold on the left and PD or VRST on the right, inside an n-well
# ring on VDD that collects electrons diffusing from the photodiode and the neighbouring pixels.
set smp_y 24.1
set rsth_y 25.25
set smp_x 15.1
set rsth_x 15.85
device sg13_hv_nmos smp $smp_x $smp_y w 0.3 l 2 nf 1 viadrn 0
device sg13_hv_nmos rst_h $rsth_x $rsth_y w 0.3 l 0.5 nf 1 viadrn 0 topc 0 botc 0

# The generator's gate contacts on a 0.3 um wide, 0.5 um long device come 0.177 um from its
# drain and source metal (M1.b), so Mrst_h gets its own, 0.2 um further out.
set crst_contact_y [expr {$rsth_y + 0.5}]
rect poly [expr {$rsth_x - 0.25}] [expr {$rsth_y + 0.15}] [expr {$rsth_x + 0.25}] [expr {$crst_contact_y + 0.15}]
rect pc [expr {$rsth_x - 0.08}] [expr {$crst_contact_y - 0.08}] [expr {$rsth_x + 0.08}] [expr {$crst_contact_y + 0.08}]
rect m1 [expr {$rsth_x - 0.17}] [expr {$crst_contact_y - 0.17}] [expr {$rsth_x + 0.17}] [expr {$crst_contact_y + 0.17}]
via via1 $rsth_x $crst_contact_y 0.15

# outer drain pads widened outwards for metal 1 area
rect m1 [expr {$smp_x + 1.04}] [expr {$smp_y - 0.105}] [expr {$smp_x + 1.6}] [expr {$smp_y + 0.105}]
rect m1 [expr {$rsth_x + 0.29}] [expr {$rsth_y - 0.105}] [expr {$rsth_x + 0.87}] [expr {$rsth_y + 0.105}]

# tap centre line; the well reaches 0.77 um either side of it
set ring {12.37 22.56 17.83 26.8}
lassign $ring ring_x1 ring_y1 ring_x2 ring_y2
rect nwell [expr {$ring_x1 - 0.77}] [expr {$ring_y1 - 0.77}] [expr {$ring_x2 + 0.77}] [expr {$ring_y2 + 0.77}]
box values [expr {$ring_x1 + 0.77}] [expr {$ring_y1 + 0.77}] [expr {$ring_x2 - 0.77}] [expr {$ring_y2 - 0.77}]
erase nwell
box values {*}$ring
sg13g2::guard_ring_draw hvnsc hvnsd

# ---------------------------------------------------------------- follower and row select
# Msel | Msf from VDD to COL. The follower has free room to its right, above and below, so it
# can grow to about 5/2. Its gate is contacted from below only, away from the next diode.
set follower_y 29.1
set sel_x 1.6
set sf_x 3.405
device sg13_hv_nmos sel $sel_x $follower_y w 2 l 0.45 nf 1
device sg13_hv_nmos sf $sf_x $follower_y w 2 l 1 nf 1 topc 0

# ---------------------------------------------------------------- hold capacitor
# Bottom plate on VSS, over the follower and the ring's left side, clear of the diode.
# The generator covers the whole top plate with TopVia1 and TopMetal1, and the edges of that
# sheet would couple 0.2 fF onto hold from the diode 1 um below. The top plate keeps a single
# TopVia1 at its right edge instead, midway between this diode and the next pixel's, and the
# bottom plate shields the rest of it.
# The plate's lower right corner stays put (x 13.8, y 19.85), so the tab and the VSS stack
# land on it whatever its size.
set cap_side 12.9
set plate_y [expr {19.85 + $cap_side / 2}]
set hold_pad_y [expr {($height + 19.52) / 2}]
set plate_edge [expr {$cap_side / 2 - 0.2}]
device cap_cmim csh [expr {13.8 - $cap_side / 2}] $plate_y w $cap_side l $cap_side
set plate [instance list celldef csh]
load $plate
box values -$plate_edge -$plate_edge $plate_edge $plate_edge
erase mimcc
paint mimcap
set contact_y [expr {$hold_pad_y - $plate_y}]
box values [expr {$plate_edge - 1.2}] [expr {$contact_y - 0.6}] $plate_edge [expr {$contact_y + 0.6}]
paint mimcc
load $top

# ---------------------------------------------------------------- row lines (metal 3)
# Each gate's metal 2 pad is stretched 0.2 um outwards for the via to its row line.
proc gate_via {x y direction} {
    set end [expr {$y + $direction * 0.4}]
    rect m2 [expr {$x - 0.14}] [expr {min($y, $end)}] [expr {$x + 0.14}] [expr {max($y, $end)}]
    set y [expr {$y + $direction * 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return $y
}

set drst_y [gate_via $rpd_x [expr {$rpd_y + 0.72}] 1]
set smp_line_y [gate_via $smp_x [expr {$smp_y - 0.37}] -1]
set crst_y [gate_via $rsth_x $crst_contact_y 1]
set rsel_y [gate_via $sel_x [expr {$follower_y + 1.22}] 1]
foreach y [list $drst_y $smp_line_y $crst_y $rsel_y] {
    hwire m3 0 $width $y 0.4
}

# unused lower gate contacts of Mrst_pd and Msel: metal 2 area
rect m2 [expr {$rpd_x - 0.19}] [expr {$rpd_y - 1.05}] [expr {$rpd_x + 0.19}] [expr {$rpd_y - 0.6}]
rect m2 [expr {$sel_x - 0.14}] [expr {$follower_y - 1.7}] [expr {$sel_x + 0.14}] [expr {$follower_y - 1.1}]

# ---------------------------------------------------------------- hold
# The two hold diffusions are joined on metal 1 left of Msmp's gate contact. Metal 2 then
# takes hold left to the follower's gate, and up to the stack under the top plate's tab.
set hold_x 13.6
set hold_via_y [expr {$smp_y + 0.55}]
rect m1 [expr {$hold_x - 0.2}] [expr {$smp_y - 0.105}] [expr {$smp_x - 1.04}] [expr {$smp_y + 0.105}]
rect m1 [expr {$hold_x - 0.2}] [expr {$smp_y - 0.105}] [expr {$hold_x + 0.2}] [expr {$rsth_y + 0.105}]
rect m1 [expr {$hold_x - 0.2}] [expr {$rsth_y - 0.105}] [expr {$rsth_x - 0.29}] [expr {$rsth_y + 0.105}]
via via1 $hold_x $hold_via_y

# follower gate (its lower contact)
hwire m2 [expr {$sf_x - 0.15}] $hold_x $hold_via_y 0.3
vwire m2 $sf_x $hold_via_y [expr {$follower_y - 1.22}] 0.3

# top plate: a stack to a metal 5 island beside the bottom plate, TopVia1, and the shortest
# TopMetal1 tab, whose edges face both diodes 7.2 um away
set island_x 15.11
vwire m2 $hold_x $hold_via_y $hold_pad_y 0.3
hwire m2 $hold_x $island_x $hold_pad_y 0.3
stack $island_x $hold_pad_y 2 5
rect m5 [expr {$island_x - 0.5}] [expr {$hold_pad_y - 0.5}] [expr {$island_x + 0.5}] [expr {$hold_pad_y + 0.5}]
rect via5 [expr {$island_x - 0.31}] [expr {$hold_pad_y - 0.31}] [expr {$island_x + 0.31}] [expr {$hold_pad_y + 0.31}]
rect m6 12.4 [expr {$hold_pad_y - 0.82}] [expr {$island_x + 0.73}] [expr {$hold_pad_y + 0.82}]

# SMP's metal 1 across Msmp's channel screens the hold contact from the PD contact facing it
vwire m1 $smp_x [expr {$smp_y - 0.3}] [expr {$smp_y + 0.3}] 0.2

# ---------------------------------------------------------------- PD
# from the diode's contact up the right strip to Mrst_pd and Msmp, on metal 2 over both rings
vwire m2 $pd_x [expr {$pd_y - 0.2}] [expr {$smp_y + 0.12}] 0.3
hwire m2 $pd_x [expr {$rpd_x - 0.39}] $rpd_y 0.24
hwire m2 [expr {$smp_x + 1.09}] $pd_x $smp_y 0.24

# ---------------------------------------------------------------- VRST, VDD, COL, VSS
# VRST from both reset switches, on metal 2 to the right
hwire m2 [expr {$rpd_x + 0.39}] $vrst_x $rpd_y 0.24
hwire m2 [expr {$rsth_x + 0.34}] $vrst_x $rsth_y 0.24

# VDD crosses VRST on metal 3: to the ring's right side, and along a line above COL's to
# Msel's drain. That line also screens COL's metal 3 from RSEL.
set ring_vdd_y 22.75
set vdd_line_y 29.8
set sel_drain_x [expr {$sel_x - 0.415}]
stack $ring_x2 $ring_vdd_y 1 3
hwire m3 $ring_x2 $vdd_x $ring_vdd_y 0.3
via via2 $vdd_x $ring_vdd_y
hwire m3 [expr {$sel_drain_x - 0.2}] [expr {$vdd_x + 0.2}] $vdd_line_y 0.4
rect via2 [expr {$sel_drain_x - 0.1}] [expr {$vdd_line_y - 0.1}] [expr {$sel_drain_x + 0.1}] [expr {$vdd_line_y + 0.1}]
via via2 $vdd_x $vdd_line_y

# The ring's left side feeds a metal 2 line under hold's wiring, which screens it from the diode.
set screen_y 23.3
hwire m2 [expr {$col_x + 0.4}] [expr {$ring_x1 + 0.2}] $screen_y 0.3
via via1 $ring_x1 $screen_y

# Msel to Msf (sfd), on metal 1
rect m1 [expr {$sel_x + 0.265}] [expr {$follower_y - 0.5}] [expr {$sf_x - 0.54}] [expr {$follower_y + 0.5}]

# COL from the follower's source
via via2 [expr {$sf_x + 0.69}] $follower_y
hwire m3 [expr {$col_x - 0.2}] [expr {$sf_x + 0.89}] $follower_y 0.4
via via2 $col_x $follower_y

# VSS to the bottom plate, from the diode ring's top side
stack [expr {15.9 - $cap_side}] 19.37 1 5

# ---------------------------------------------------------------- ports
set top_end [expr {$height - 0.6}]
port_label VDD 1 m2 [expr {$vdd_x - 0.2}] $top_end [expr {$vdd_x + 0.2}] $height
port_label VRST 2 m2 [expr {$vrst_x - 0.15}] $top_end [expr {$vrst_x + 0.15}] $height
port_label PD 3 m1 [expr {$pd_x - 0.2}] [expr {$pd_y - 0.2}] [expr {$pd_x + 0.2}] [expr {$pd_y + 0.2}]
port_label DRST 4 m3 0 [expr {$drst_y - 0.2}] 0.6 [expr {$drst_y + 0.2}]
port_label CRST 5 m3 0 [expr {$crst_y - 0.2}] 0.6 [expr {$crst_y + 0.2}]
port_label SMP 6 m3 0 [expr {$smp_line_y - 0.2}] 0.6 [expr {$smp_line_y + 0.2}]
port_label RSEL 7 m3 0 [expr {$rsel_y - 0.2}] 0.6 [expr {$rsel_y + 0.2}]
port_label COL 8 m2 [expr {$col_x - 0.15}] $top_end [expr {$col_x + 0.15}] $height
port_label VSS 9 m1 0 10.0 0.3 10.6

# One ThickGateOx marker over the transistors. It keeps 0.28 um clear of the diode and the p+
# rings (TGO.b), because Magic reads an n+ diode under ThickGateOx as no dantenna.
property MASKHINTS_THKOX "0.57 19.8 18.95 [expr {$height - 0.63}]"

select top cell
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
