# lavra-scan column select: one hv transmission gate on the 20 um column pitch

set top colsel
set gds build/layout/colsel.gds
drc off
load $top

set via_pad 0.25
source layout/draw.tcl

# cell outline and channel centres
set width 20.0
set height 9.0
set xc 10.0
set yn 2.2
set yp 5.6

# ---------------------------------------------------------------- switches
# Both share one centre line, so their left strips (COL) and right strips (BUS) line up.
# Msw_n has its gate contact below only and Msw_p above only, which leaves the metal 2
# between them free for the two links. The generator places a device by its lower left
# corner, 0.565 x 0.87 um (Msw_n) and 1.16 x 1.62 um (Msw_p) from the channel centre.
device sg13_hv_nmos Msw_n [expr {$xc - 0.565}] [expr {$yn - 0.87}] w 1 l 0.45 nf 1 topc 0
device sg13_hv_pmos Msw_p [expr {$xc - 1.16}] [expr {$yp - 1.62}] w 2 l 0.4 nf 1 botc 0 viagate 0
load $top

# ---------------------------------------------------------------- COL and BUS
# The links start at the strip middles, clear of Msw_n's gate via (Metal2 spacing).
# COL down the left strips from the top edge
rect m2 [expr {$xc - 0.515}] $yn [expr {$xc - 0.29}] $yp
rect m2 [expr {$xc - 0.59}] $yp [expr {$xc - 0.29}] $height

# BUS up the right strips, then across the cell on metal 3
set bus_y 3.3
rect m2 [expr {$xc + 0.29}] $yn [expr {$xc + 0.515}] $yp
via via2 [expr {$xc + 0.4}] $bus_y
rect m3 0 [expr {$bus_y - 0.25}] $width [expr {$bus_y + 0.25}]

# ---------------------------------------------------------------- gates
# CSEL from the bottom edge to Msw_n's gate via
rect m2 [expr {$xc - 0.115}] 0 [expr {$xc + 0.115}] [expr {$yn - 0.6}]

# CSELB from the bottom edge, then on metal 1 to Msw_p's gate contact
set cselb_x [expr {$xc + 2.5}]
set cselb_y [expr {$yp + 1.22}]
rect m1 [expr {$xc - 0.18}] [expr {$cselb_y - 0.1}] $cselb_x [expr {$cselb_y + 0.1}]
via via1 $cselb_x $cselb_y
rect m2 [expr {$cselb_x - 0.15}] 0 [expr {$cselb_x + 0.15}] $cselb_y

# ---------------------------------------------------------------- supplies
# VSS rail on a p+ substrate tap along the bottom edge. The tap sits 0.3 um up, because
# the ThickGateOx grown around it would otherwise stick out below the cell.
rect m1 0 0 $width 0.8
box values 0.8 0.37 [expr {$width - 0.8}] 0.53
sg13g2::hvsubconn_draw

# The well runs edge to edge, so abutted selects share it. Its tap stays 0.73 um from the
# cell sides for the well's 0.62 um enclosure (NW.e1).
rect nwell 0 [expr {$yp - 1.62}] $width [expr {$height - 0.2}]
rect hvnsd 0.73 7.85 [expr {$width - 0.73}] 8.15
rect hvnsc 0.8 7.92 [expr {$width - 0.8}] 8.08
rect m1 0 7.6 $width 8.4

# ---------------------------------------------------------------- ports
port_label VDD 1 m1 0 7.6 0.8 8.4
port_label VSS 2 m1 0 0 0.8 0.8
port_label CSEL 3 m2 [expr {$xc - 0.115}] 0 [expr {$xc + 0.115}] 0.4
port_label CSELB 4 m2 [expr {$cselb_x - 0.15}] 0 [expr {$cselb_x + 0.15}] 0.4
port_label COL 5 m2 [expr {$xc - 0.59}] [expr {$height - 0.4}] [expr {$xc - 0.29}] $height
port_label BUS 6 m3 0 [expr {$bus_y - 0.25}] 0.8 [expr {$bus_y + 0.25}]

# One ThickGateOx marker over the whole cell, so abutted selects form one band (TGO.f).
property MASKHINTS_THKOX "0 0 $width $height"

select top cell
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
