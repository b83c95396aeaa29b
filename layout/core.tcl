# lavra-scan readout core: amp, column sink and bias diode, drawn with the kit's generators

set top core
set gds build/layout/core.gds
drc off
load $top

set via_pad 0.25
source layout/draw.tcl

# via2 from a device strip to a track
proc tap {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# centre of strip k, x0 being the left edge of strip 0
proc strip {x0 pitch k} {
    return [expr {$x0 + 0.15 + $k * $pitch}]
}

# ---------------------------------------------------------------- NMOS band
# NMOS diffusions start at y 2.0, and the generator's box sits 0.37 um below that.
set yn 2.0
set bn [expr {$yn - 0.37}]

# mirror: Mcol | Mb Mb | Mnp, strips COL VSS IBIAS VSS pb
set xmir 3.18
device sg13_hv_nmos mirror_dummy_left 0.0 $bn w 10 l 2 nf 1 viagate 0
device sg13_hv_nmos mirror $xmir $bn w 10 l 2 nf 4 conn_gates 1 viagate 0
device sg13_hv_nmos mirror_dummy_right 13.5 $bn w 10 l 2 nf 1 viagate 0

# load pair: Mld_a | Mld_b Mld_b | Mld_a, strips d1 VSS o1 VSS d1
set xld 18.18
device sg13_hv_nmos load $xld $bn w 6 l 1 nf 4 conn_gates 1 viagate 0

# second stage: 20 fingers, sources on the even strips so the ends sit on VSS
set xcs 26.0
device sg13_hv_nmos stage2 $xcs $bn w 10 l 0.5 nf 20 conn_gates 1 viagate 0

load $top

# dummies shorted over the top
foreach x {0.0 13.5} {
    rect m1 $x [expr {$bn + 10.0}] [expr {$x + 2.68}] [expr {$bn + 10.67}]
}

# Mb and Mld_a diode links
rect m1 [expr {$xmir + 2 * 2.38}] [expr {$bn + 10.2}] [expr {$xmir + 2 * 2.38 + 0.3}] [expr {$bn + 10.67}]
rect m1 $xld [expr {$bn + 6.2}] [expr {$xld + 0.3}] [expr {$bn + 6.67}]

# NMOS tracks
set vss_y [expr {$yn + 0.9}]
rect m3 -1.8 [expr {$vss_y - 0.4}] 49.8 [expr {$vss_y + 0.4}]
set col_y [expr {$yn + 3.0}]
set ibias_y [expr {$yn + 5.0}]
set pbn_y [expr {$yn + 7.0}]
rect m3 -3.0 [expr {$col_y - 0.3}] [expr {$xmir + 0.5}] [expr {$col_y + 0.3}]
rect m3 -3.0 [expr {$ibias_y - 0.3}] [expr {$xmir + 2 * 2.38 + 0.5}] [expr {$ibias_y + 0.3}]
rect m3 7.6 [expr {$pbn_y - 0.3}] [expr {$xmir + 4 * 2.38 + 0.5}] [expr {$pbn_y + 0.3}]

foreach x [list [strip 0.0 2.38 0] [strip 0.0 2.38 1] [strip 13.5 2.38 0] [strip 13.5 2.38 1] \
               [strip $xmir 2.38 1] [strip $xmir 2.38 3] [strip $xld 1.38 1] [strip $xld 1.38 3]] {
    tap $x $vss_y
}
tap [strip $xmir 2.38 0] $col_y
tap [strip $xmir 2.38 2] $ibias_y
tap [strip $xmir 2.38 4] $pbn_y

set ldo1_y [expr {$yn + 3.0}]
set ldd1_y [expr {$yn + 4.9}]
rect m3 [expr {$xld - 0.3}] [expr {$ldo1_y - 0.3}] 25.1 [expr {$ldo1_y + 0.3}]
rect m3 [expr {$xld - 0.3}] [expr {$ldd1_y - 0.3}] [expr {$xld + 4 * 1.38 + 0.6}] [expr {$ldd1_y + 0.3}]
tap [strip $xld 1.38 2] $ldo1_y
tap [strip $xld 1.38 0] $ldd1_y
tap [strip $xld 1.38 4] $ldd1_y

# second stage: VSS on the even strips, OUT plate over the odd ones
rect m3 26.5 [expr {$yn + 2.5}] 44.2 [expr {$yn + 9.4}]
for {set k 0} {$k <= 20} {incr k} {
    set x [strip $xcs 0.88 $k]
    if {$k % 2 == 0} {
        tap $x $vss_y
    } else {
        for {set y [expr {$yn + 3.0}]} {$y < $yn + 9.2} {set y [expr {$y + 1.0}]} {
            tap $x $y
        }
    }
}

# second stage gate to the o1 trunk
set bar_y [expr {$bn + 10.59}]
rect m1 24.5 [expr {$bar_y - 0.08}] [expr {$xcs + 0.3}] [expr {$bar_y + 0.08}]
stack 24.8 $bar_y 1 4

# ---------------------------------------------------------------- Rz
# Its body is the substrate inside the NMOS ring, so no ring of its own.
device rppd rz 45.0 5.0 w 2 l 3.1 bar 0 guard 0
load $top

# Magic writes no EXTBlock for rppd, so a mask hint draws it over the poly.
property MASKHINTS_EXTBLOCK "44.82 4.82 47.18 9.14"

# Rz ends: OUT plate below, cz to Cc above
rect m3 44.0 4.9 46.9 5.5
tap 45.5 5.19
tap 46.4 5.19
rect m3 45.0 8.5 47.0 9.05
tap 45.5 8.77
tap 46.4 8.77
via via3 46.0 8.77
rect m4 45.75 8.45 52.8 9.1
via via4 52.5 8.77

# ---------------------------------------------------------------- NMOS ring (VSS)
box values -1.4 0.6 49.4 13.4
sg13g2::hvsubconn_guard_draw
foreach x {-1.4 49.4} {
    stack $x $vss_y 1 3
}

# ---------------------------------------------------------------- input pair
# Fingers A B B A A B B A A B B A, with A = Min_p (o1, INP) and B = Min_n (d1, INN).
# Odd strips are the shared tail, even strips the drains.
set yp 18.5
set xp 15.66
device sg13_hv_pmos pair [expr {$xp - 0.62}] [expr {$yp - 0.62}] w 5 l 0.5 nf 12
load $top

set tail_y [expr {$yp + 0.8}]
set o1_y [expr {$yp + 2.5}]
set d1_y [expr {$yp + 4.2}]
rect m3 13.3 [expr {$tail_y - 0.3}] [expr {$xp + 12 * 0.88 + 0.5}] [expr {$tail_y + 0.3}]
rect m3 [expr {$xp - 0.3}] [expr {$o1_y - 0.3}] 47.0 [expr {$o1_y + 0.3}]
rect m3 [expr {$xp - 0.3}] [expr {$d1_y - 0.3}] [expr {$xp + 12 * 0.88 + 0.5}] [expr {$d1_y + 0.3}]
for {set k 0} {$k <= 12} {incr k} {
    set x [strip $xp 0.88 $k]
    if {$k % 2 == 1} {
        tap $x $tail_y
    } elseif {$k % 4 == 0} {
        tap $x $o1_y
    } else {
        tap $x $d1_y
    }
}

# Every gate pad gets a metal 2 stub for area. A gates meet INP above, B gates INN below.
set inp_y [expr {$yp + 5.8}]
set inn_y [expr {$yp - 0.8}]
rect m3 -3.0 [expr {$inp_y - 0.25}] [expr {$xp + 12 * 0.88 + 0.3}] [expr {$inp_y + 0.25}]
rect m3 -3.0 [expr {$inn_y - 0.25}] [expr {$xp + 12 * 0.88 + 0.3}] [expr {$inn_y + 0.25}]
for {set f 0} {$f < 12} {incr f} {
    set x [expr {$xp + 0.59 + $f * 0.88}]
    rect m2 [expr {$x - 0.14}] [expr {$yp + 5.1}] [expr {$x + 0.14}] [expr {$inp_y + 0.25}]
    rect m2 [expr {$x - 0.14}] [expr {$inn_y - 0.25}] [expr {$x + 0.14}] [expr {$yp - 0.2}]
    if {$f % 4 == 0 || $f % 4 == 3} {
        tap $x $inp_y
    } else {
        tap $x $inn_y
    }
}

# tail well and its ring
box values 13.66 16.3 28.46 25.7
sg13g2::hvnwell_draw
stack 13.66 $tail_y 1 3

# ---------------------------------------------------------------- PMOS mirror
# Two rows of 27 fingers at one pitch. Strip 0 is a single finger's drain (Mpb in row A, Mtail
# in row B), and the other drains are shared by two fingers: Mtail at pairs 2, 6 and 10 of 13,
# Mld2 at the rest.
set xs 2.5
set yb 31.5
set ya 38.04
foreach {row y} [list rowb $yb rowa $ya] {
    device sg13_hv_pmos ${row}_dummy_left [expr {$xs - 2.18 - 0.62}] [expr {$y - 0.62}] w 5 l 1 nf 1 viagate 0
    device sg13_hv_pmos $row [expr {$xs - 0.62}] [expr {$y - 0.62}] w 5 l 1 nf 27 conn_gates 1 viagate 0
    device sg13_hv_pmos ${row}_dummy_right [expr {$xs + 38.06 - 0.62}] [expr {$y - 0.62}] w 5 l 1 nf 1 viagate 0
}
load $top

# dummies shorted over the top
foreach y [list $yb $ya] {
    foreach x [list [expr {$xs - 2.18}] [expr {$xs + 38.06}]] {
        rect m1 $x [expr {$y + 4.7}] [expr {$x + 1.68}] [expr {$y + 5.3}]
    }
}

# pb: Mpb diode link, then row B's gates to row A's
rect m1 $xs [expr {$ya + 4.8}] [expr {$xs + 0.3}] [expr {$ya + 5.3}]
rect m1 $xs [expr {$yb + 5.14}] [expr {$xs + 0.3}] [expr {$ya - 0.14}]

# row tracks: VDD, OUT, tail
foreach {row y} [list b $yb a $ya] {
    set vdd($row) [expr {$y + 0.7}]
    set out($row) [expr {$y + 1.9}]
    set tail($row) [expr {$y + 3.1}]
    rect m3 -1.8 [expr {$vdd($row) - 0.3}] 44.0 [expr {$vdd($row) + 0.3}]
    rect m3 [expr {$xs - 0.3}] [expr {$out($row) - 0.3}] [expr {$xs + 37.9}] [expr {$out($row) + 0.3}]
    rect m3 [expr {$xs - 0.3}] [expr {$tail($row) - 0.3}] [expr {$xs + 37.9}] [expr {$tail($row) + 0.3}]
    for {set k 0} {$k <= 27} {incr k} {
        set x [strip $xs 1.38 $k]
        if {$k % 2 == 1} {
            tap $x $vdd($row)
        } elseif {$k == 0} {
            continue
        } elseif {$k == 6 || $k == 14 || $k == 22} {
            tap $x $tail($row)
        } else {
            tap $x $out($row)
        }
    }
    foreach x [list [expr {$xs - 2.18}] [expr {$xs + 38.06}]] {
        tap [expr {$x + 0.15}] $vdd($row)
        tap [expr {$x + 1.53}] $vdd($row)
    }
}
set pb_y [expr {$ya + 4.3}]
rect m3 [expr {$xs - 0.3}] [expr {$pb_y - 0.3}] 87.0 [expr {$pb_y + 0.3}]

# the two singles at strip 0
tap [strip $xs 1.38 0] $pb_y
tap [strip $xs 1.38 0] $tail(b)

# VDD well and its ring
box values -1.4 29.5 43.7 44.7
sg13g2::hvnwell_draw
foreach x {-1.4 43.7} {
    foreach row {a b} {
        stack $x $vdd($row) 1 3
    }
}
rect m3 43.7 [expr {$vdd(a) - 0.3}] 92.5 [expr {$vdd(a) + 0.3}]

# ---------------------------------------------------------------- trunks (metal 4)
# pb
rect m4 7.7 [expr {$pbn_y - 0.3}] 8.3 [expr {$pb_y + 0.3}]
via via3 8.0 $pbn_y
via via3 8.0 $pb_y
# tail
rect m4 16.8 [expr {$tail_y - 0.3}] 17.4 [expr {$tail(a) + 0.3}]
foreach y [list $tail_y $tail(b) $tail(a)] { via via3 17.1 $y }
# d1
rect m4 19.2 [expr {$ldd1_y - 0.3}] 19.8 [expr {$d1_y + 0.3}]
foreach y [list $ldd1_y $d1_y] { via via3 19.5 $y }
# o1
rect m4 24.5 [expr {$ldo1_y - 0.3}] 25.1 [expr {$o1_y + 0.3}]
foreach y [list $ldo1_y $o1_y] { via via3 24.8 $y }
# OUT
rect m4 36.2 [expr {$yn + 3.0}] 36.8 [expr {$out(a) + 0.3}]
foreach y [list [expr {$yn + 3.5}] $out(b) $out(a)] { via via3 36.5 $y }

# ---------------------------------------------------------------- capacitors
device cap_cmim cc 50.5 0.0 w 36 l 36 wmax 40 lmax 40
device cap_cmim cpb 89.9 18.2 w 26 l 26
load $top

# Cc top (o1): the TopMetal1 tab sits low, so it still meets a smaller Cc
set cctab_y 10.5
via via3 46.0 $o1_y
rect m4 45.7 [expr {$cctab_y - 0.3}] 46.3 [expr {$o1_y + 0.3}]
via via4 46.0 $cctab_y
rect via5 45.69 [expr {$cctab_y - 0.31}] 46.31 [expr {$cctab_y + 0.31}]
rect m5 45.4 [expr {$cctab_y - 0.6}] 46.6 [expr {$cctab_y + 0.6}]
rect m6 45.0 [expr {$cctab_y - 1.0}] 52.0 [expr {$cctab_y + 1.0}]

# Cpb top (pb): the same to the pb track
stack 86.5 $pb_y 3 5
rect via5 86.19 [expr {$pb_y - 0.31}] 86.81 [expr {$pb_y + 0.31}]
rect m5 85.9 [expr {$pb_y - 0.6}] 87.1 [expr {$pb_y + 0.6}]
rect m6 85.5 [expr {$pb_y - 1.0}] 91.5 [expr {$pb_y + 1.0}]

# Cpb bottom (VDD) from the VDD track
stack 92.0 $vdd(a) 3 5

# ---------------------------------------------------------------- ports
port_label VDD 1 m3 -1.8 [expr {$vdd(a) - 0.3}] -1.0 [expr {$vdd(a) + 0.3}]
port_label VSS 2 m3 -1.8 [expr {$vss_y - 0.4}] -1.0 [expr {$vss_y + 0.4}]
port_label IBIAS 3 m3 -3.0 [expr {$ibias_y - 0.3}] -2.2 [expr {$ibias_y + 0.3}]
port_label COL 4 m3 -3.0 [expr {$col_y - 0.3}] -2.2 [expr {$col_y + 0.3}]
port_label INP 5 m3 -3.0 [expr {$inp_y - 0.25}] -2.2 [expr {$inp_y + 0.25}]
port_label INN 6 m3 -3.0 [expr {$inn_y - 0.25}] -2.2 [expr {$inn_y + 0.25}]
port_label OUT 7 m3 43.0 [expr {$yn + 2.5}] 44.0 [expr {$yn + 3.5}]

# One ThickGateOx marker covers each hv band, because the rings alone leave strips narrower
# than 0.86 um (TGO.f).
property MASKHINTS_THKOX "-2.0 0.0 50.0 14.0 13.0 15.65 29.1 26.35 -2.05 28.85 44.35 45.35"

select top cell
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
