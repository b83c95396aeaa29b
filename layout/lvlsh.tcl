# lavra-scan level-shifting driver: lv input NANDs on VDDD, hv latch and output inverters on VDD

set top lvlsh
set gds build/layout/lvlsh.gds
drc off
load $top

set via_pad 0.25
source layout/draw.tcl

# via2 from a device strip or stub to a track
proc tap {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.12}] [expr {$x + 0.2}] [expr {$y + 0.12}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via3 from a track to a trunk
proc trunk_via {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# horizontal metal 3 track
proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.12}] $x2 [expr {$y + 0.12}]
}

# vertical metal 2 stub over a strip centred at x, from y1 to a track at y2
proc stub {x y1 y2} {
    if {$y2 < $y1} {
        rect m2 [expr {$x - 0.1}] [expr {$y2 - 0.15}] [expr {$x + 0.1}] $y1
    } else {
        rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    }
    tap $x $y2
}

# vertical metal 2 from a strip to a rail
proc drop {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [tcl::mathfunc::min $y1 $y2] [expr {$x + 0.1}] [tcl::mathfunc::max $y1 $y2]
}

# vertical metal 4 trunk joining tracks of one net
proc trunk {x ys} {
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    foreach y $ys { trunk_via $x $y }
}

# Every device has its gates vertical. NMOS gate contacts face up and PMOS ones down, so the
# gates meet in the channel between the rows, while drain and source strips leave on metal 2
# stubs away from it: NMOS down to the tracks above VSS, PMOS up to those below the top rails.
# Tracks run on metal 3, and metal 4 trunks join a net's tracks across the rows.
set width 24.6
set height 14.2

# ---------------------------------------------------------------- lv devices
# NMOS row base 3.0, PMOS row base 6.3. gate_to_polycont 0.36 moves the gate contacts out,
# because at the kit's 0.22 a narrow device's gate via lands 0.08 um from its strip vias
# (M2.b, V1.b).
device sg13_lv_nmos inv_n 1.0 3.0 w 0.3 l 0.13 nf 1 topc 1 botc 0 gate_to_polycont 0.36
device sg13_lv_pmos inv_p 0.69 6.3 w 0.6 l 0.13 nf 1 topc 0 botc 1 gate_to_polycont 0.36

# Both NAND pull-downs in one series stack of four gates (gate_b inb IN gate_a), strips
# gate_a stack_a limit stack_b gate_b; the pull-ups take the same gate order, strips VDDD
# gate_a VDDD gate_b VDDD, shifted so that each gate column lines up. Their L is 0.25 because
# at 0.13 the neighbouring gate contacts of a stack are 0.08 um apart (M1.b).
device sg13_lv_nmos nand_n 3.2 3.0 w 0.3 l 0.25 nf 4 topc 1 botc 0 gate_to_polycont 0.36
device sg13_lv_pmos nand_p 2.77 6.3 w 0.15 l 0.25 nf 4 topc 0 botc 1 gate_to_polycont 0.36
device sg13_lv_nmos limit 6.5 3.0 w 0.15 l 1 nf 1 topc 1 botc 0 gate_to_polycont 0.36

# ---------------------------------------------------------------- hv devices
# NMOS: Mpd_a/Mpd_b (strips na VSS nb) on base 0.9; the output gate inverters' NMOS
# (out_gate VSS outb_gate) on 1.9 and Mout_n/Moutb_n (OUT VLO OUTB) on 1.4, leaving room for
# tracks below. PMOS: Mpu_a/Mpu_b (na VDD nb) and the inverters' PMOS (out_gate VDD outb_gate)
# on base 7.25, Mout_p/Moutb_p (OUT VDD OUTB) on 7.0, clear of the n-well tap.
device sg13_hv_nmos pulldown 11.5 0.9 w 4 l 0.45 nf 2 topc 1 botc 0
device sg13_hv_nmos drive_n 15.0 1.9 w 0.3 l 0.6 nf 2 topc 1 botc 0
device sg13_hv_nmos out_n 18.2 1.4 w 2.5 l 0.45 nf 2 topc 1 botc 0
device sg13_hv_pmos pullup 11.0 7.25 w 0.3 l 1.5 nf 2 topc 0 botc 1
device sg13_hv_pmos drive_p 16.0 7.25 w 0.5 l 0.8 nf 2 topc 0 botc 1
device sg13_hv_pmos out_p 19.8 7.0 w 5 l 0.4 nf 2 topc 0 botc 1
load $top

# ---------------------------------------------------------------- small strips
# The narrow devices' strips are below the metal 1 minimum area (M1.d): each grows away from
# its gate contacts. The stack nodes of the NAND pull-downs get a metal 2 tail (M2.d).
foreach x {1.0 1.51 3.2 3.83 4.46 5.09 5.72} {
    rect m1 $x 3.075 [expr {$x + 0.3}] 3.435
}
foreach x {6.5 7.94} {
    rect m1 $x 3.0 [expr {$x + 0.3}] 3.36
}
foreach x {3.08 3.77 4.46 5.15 5.84} {
    rect m1 $x 6.855 [expr {$x + 0.3}] 7.215
}
foreach x {11.62 13.5 15.38} {
    rect m1 $x 7.915 [expr {$x + 0.3}] 8.275
}
foreach x {15.0 15.98 16.96} {
    rect m1 $x 1.975 [expr {$x + 0.3}] 2.335
}
foreach x {3.98 5.24} {
    rect m2 [expr {$x - 0.1}] 2.7 [expr {$x + 0.1}] 3.3
}

# ---------------------------------------------------------------- rails and wells
# VSS along the bottom on metal 1 and 2, over p+ substrate taps (lv, then hv inside the
# thick oxide); VDDD and VDD along the top over their own n-wells. The taps sit 0.37 um up, so
# the thick oxide grown around the hv one stays inside the cell.
rect m1 0 0 $width 0.8
rect m2 0 0 $width 0.8
box values 0.8 0.37 8.0 0.53
sg13g2::subconn_draw
box values 10.8 0.37 24.0 0.53
sg13g2::hvsubconn_draw

rect m1 0 13.2 8.0 $height
rect m2 0 13.2 8.0 $height
rect m1 10.4 13.2 $width $height
rect m2 10.4 13.2 $width $height
for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 1.0}]} {
    rect via1 [expr {$x - 0.1}] 0.55 [expr {$x + 0.1}] 0.75
    if {$x < 7.8 || $x > 10.6} {
        rect via1 [expr {$x - 0.1}] 13.75 [expr {$x + 0.1}] 13.95
    }
}

# The wells end 0.62 um or more beyond their taps (NW.e1) and lie 4 um apart, far over the
# 1.8 um that wells on different nets need (NW.b1).
rect nwell 0.3 6.0 6.6 $height
rect nsd 0.7 13.28 6.2 13.58
rect nsc 0.77 13.35 6.13 13.51
rect nwell 10.8 7.0 23.1 $height
rect hvnsd 11.6 13.28 22.3 13.58
rect hvnsc 11.67 13.35 22.23 13.51

# ---------------------------------------------------------------- input inverter
# IN column from Minv_n's gate up to Minv_p's, and the IN track from the left edge
rect m2 1.305 3.695 1.505 6.595
track 4.3 0 5.14
tap 1.405 4.3

drop 1.15 3.3 0.8
drop 1.15 7.1 13.2
stub 1.66 3.3 1.3
stub 1.66 7.1 8.6
track 1.3 1.56 2.65
track 8.6 1.56 2.65

# ---------------------------------------------------------------- NAND gate columns
# gate_b inb IN gate_a, each joining an NMOS gate contact to the PMOS one above it
set columns {{3.475 3.765} {4.165 4.395} {4.825 5.055} {5.455 5.745}}
foreach column $columns {
    rect m2 [lindex $column 0] 3.84 [lindex $column 1] 6.45
}
tap 4.28 4.8
tap 4.94 4.3
tap 5.6 5.3
tap 3.62 5.9

# NAND strips: pull-down outputs and limit down, pull-up outputs and VDDD up
stub 3.35 3.3 1.8
stub 4.61 3.3 2.3
stub 5.87 3.3 2.8
drop 3.23 6.95 13.2
stub 3.92 6.95 7.6
drop 4.61 6.95 13.2
stub 5.30 6.95 8.1
drop 5.99 6.95 13.2

# Mlimit: drain to limit, source to VSS, gate to VDDD
stub 6.65 3.25 2.3
drop 8.09 3.25 0.8
rect m2 7.2 3.6 7.4 13.2

track 1.8 3.15 8.95
track 2.3 4.41 6.85
track 2.8 5.67 9.55
track 4.8 2.35 4.48
track 7.6 3.72 8.95
track 8.1 5.10 9.55

# ---------------------------------------------------------------- lv trunks and the gate tracks
trunk 2.5 {1.3 4.8 8.6}
trunk 8.8 {1.8 5.3 7.6}
trunk 9.4 {2.8 5.9 8.1}

# gate_a to Mpd_a's gate contact, gate_b to Mpd_b's through a stub above it
track 5.3 5.4 12.18
rect m2 11.95 5.155 12.18 5.8
tap 12.065 5.3
track 5.9 3.42 13.0
stub 12.895 5.3 5.9

# ---------------------------------------------------------------- hv latch and outputs
# pull-down strips: na and nb to their bottom tracks, VSS down to the rail
drop 12.48 1.5 0.8
track 1.6 11.55 14.0
tap 11.65 1.6
track 2.1 13.21 14.6
tap 13.31 2.1

# output gate inverters' NMOS strips: out_gate and outb_gate down, VSS to the rail
stub 15.15 2.2 1.35
stub 17.11 2.2 1.6
drop 16.13 2.2 0.8
track 1.35 15.05 16.15
track 1.6 17.01 17.45

# output NMOS strips: VLO, OUT and OUTB out to the right edge
stub 19.18 1.9 1.35
track 1.35 18.98 $width
track 1.85 18.15 $width
tap 18.35 1.85
track 2.35 19.81 $width
tap 20.01 2.35

# latch nodes to the gates in the middle: na on 6.5, nb on 7.0
stub 15.0 7.65 6.5
stub 13.1 7.65 7.0
stub 16.62 2.6 6.5
stub 15.64 2.6 7.0
stub 18.54 7.65 6.5
stub 17.36 7.65 7.0
track 6.5 13.7 18.74
track 7.0 12.95 17.56

# out_gate on 5.8 and outb_gate on 4.8 to the output gates; the two switch against each other,
# so their tracks share as little length as the rows allow
stub 18.765 4.3 5.8
stub 19.595 4.3 4.8
stub 20.96 7.4 5.8
stub 21.74 7.4 4.8
track 5.8 15.85 21.16
track 4.8 17.15 21.94

# PMOS strips: na, nb, out_gate, outb_gate, OUT and OUTB to their top tracks, VDD up to the rail
stub 11.77 8.0 8.6
stub 15.53 8.0 9.1
drop 13.65 8.0 13.2
rect m2 16.67 7.9 16.87 8.65
tap 16.77 8.1
stub 19.13 8.1 8.6
drop 17.95 8.1 13.2
drop 21.35 12.3 13.2
track 8.6 11.67 14.0
track 9.1 14.3 15.63
track 8.1 15.85 16.97
track 8.6 17.15 19.33
track 10.0 20.47 23.45
tap 20.57 10.0
track 10.5 22.03 24.05
tap 22.13 10.5

trunk 13.85 {1.6 6.5 8.6}
trunk 14.45 {2.1 7.0 9.1}
trunk 16.0 {1.35 5.8 8.1}
trunk 17.3 {1.6 4.8 8.6}
trunk 23.3 {1.85 10.0}
trunk 23.9 {2.35 10.5}

# ---------------------------------------------------------------- ports
port_label VDD 1 m2 23.8 13.2 $width $height
port_label VDDD 2 m2 0 13.2 0.8 $height
port_label VSS 3 m2 0 0 0.8 0.8
port_label VLO 4 m3 24.0 1.23 $width 1.47
port_label IN 5 m3 0 4.18 0.6 4.42
port_label OUT 6 m3 24.0 1.73 $width 1.97
port_label OUTB 7 m3 24.0 2.23 $width 2.47

# One ThickGateOx marker over the hv half, so that no strip of it is narrower than 0.86 um
# (TGO.f); the lv devices end 2 um before it.
property MASKHINTS_THKOX "10.2 0 $width $height"

select top cell
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
