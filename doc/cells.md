# Cells

The channel is built from seven leaf cells drawn in xschem (xschem/*.sch). Each sheet is wired
along its signal path, with labels only on ports, supplies and the internal nets whose names the
benches use, and carries a short reason beside every sized device. This page keeps the longer reasons, the operating
points behind them and the ports. All devices are sg13_hv (thick oxide) except the level
shifter's input inverters, which run on VDDD.

## pixel

| Port | Function |
|---|---|
| VDD | 3.0-3.6 V, the follower's drain through the row select |
| VRST | reset drain of PD and hold, VAB during the flush and VDD for the soft reset |
| PD | photodiode node; the bench's model outside the cell carries only the light current |
| DRST, CRST, SMP | diode reset, hold reset, sample (DRST's off level is VAB) |
| RSEL | row select |
| COL | the column line |
| VSS | ground and the NMOS bodies |

The photodiode is reset by Mrst_pd, integrates, and SMP then shares its charge onto the hold
capacitor Csh, which Mrst_h has reset just before. The follower Msf reads hold onto COL whenever
RSEL is high, as often as the host asks.

- Dpd is the photodiode, the kit's dantenna (n+ on p-substrate) at 18.5 x 18.5 um, since the
  kit has no photodiode device. Its junction is C_pd, so the charge-sharing ratio
  C_pd / (C_pd + C_h) is set by its drawn area. 342 um2 puts hold 0.712 V below dark where the PD
  first reaches its clamp at ss_cold (span bench, 2026-12-23); the old bench-model junction
  (about 200 fF at 1 V) gave 0.640 V there (F13). The bench's photodiode model now carries the
  light current alone, so the junction is counted once, in the sheet, the layout and the
  extraction. The span-bottom photocurrent i_bot rose from 62 to 75 nA with the larger C_pd.
- Mrst_pd 1/0.6. Its off level VAB clamps an over-lit PD near VAB - Vth (the anti-blooming
  clamp). W = 1 um carries 20 uA with the PD above -0.1 V at ss_hot (lowest PD 0.049 V there,
  span bench); at 0.6 um the PD fell to -0.08 V at ss_hot and the dantenna began to conduct
  (F14). The long L keeps its subthreshold leak far below the span-bottom photocurrent.
- Mrst_h 0.3/0.5 puts the least junction area on hold (leakage, droop). It flushes 250 fF to VAB
  in 80 ns, and the soft reset to VDD then starts from there every frame.
- Msmp 0.3/2. The long L keeps the off-state leak of hold into an over-lit PD at or below 1 pA at
  ff_hot (design review R4). SMP's 200 ns still equalise PD and hold.
- Csh, cap_cmim 12.9 x 12.9 um. With the junctions and the follower's gate, hold measures
  230-280 fF over the corners and kT/C on it is 147 uV rms at ff_hot (model bench, CI run of
  a1476f2).
  A MIM capacitor has no diffusion under it, so it collects no stray photocarriers.
- Msf 2/1 at 5 uA. L of 1 um halves DIBL, so the gain varies less over the span (INL).
- Msel 2/0.45 sits on the follower's drain, so its drop comes off the follower's Vds headroom and
  not off COL. An unselected follower keeps its source on the driven COL. With the select on the
  source side, the floating source relaxed by 0.4 V in 100 us and moved hold 1.7 mV through Cgs
  (review of the first cut, F1). With the source on COL the droop is below 0.01 mV.

### Layout

The pixel is drawn by layout/pixel.tcl in a cell of 20.6 x 34.6 um, the column pitch by the row
pitch (doc/plots/pixel_layout.png; four abutted rows in doc/plots/pixel_strip.png). The
photodiode fills the lower 19.5 um. It is the kit's dantenna at 18.5 x 18.5 um (342 um2), so the
fill factor is 48 % of the 713 um2 cell. The generator covers the whole diode with contacts and
metal, and the script removes them again because metal shades the diode. What is left is one
contact with a small pad in the upper right corner, which carries the PD label. The junction is
counted once. Dpd is the same dantenna in the sheet, the layout and the extracted netlist, and
the bench's photodiode model adds only the light current.

COL runs from edge to edge on Metal2 over the left side of the p+ ring, VRST and VDD over its
right side. So COL has VRST and the column's straps on the far side of the cell, and in an array
of columns the neighbouring column's VDD, which never switches, lies beside it. VDD crosses VRST
on Metal3 twice, to the guard ring and to Msel's drain, and the upper crossing also screens COL's
Metal3 from RSEL. VSS is the ring's Metal1. The row lines DRST, CRST, SMP and RSEL cross the cell
on Metal3 and end on both edges. The hold capacitor's Metal5 bottom plate covers the follower and
the row select, which have room to their right and above for a follower of about 5/2 um. The
plate is tied to VSS through the diode ring's upper side. The switches on PD (Mrst_pd and Msmp)
sit in the strip right of the plate, so PD keeps its wiring short and away from hold's.

The diode's own p+ ring forms the lower half of a p+ ring on VSS round the whole pixel. Its top
side meets the bottom side of the next pixel, so abutted pixels share it. Msmp and Mrst_h, the
only devices with a diffusion on hold, sit inside a second ring, an n-well stripe with its n+
tap on VDD. Electrons generated deep in the substrate under the photodiode, or under a
neighbouring pixel, diffuse sideways. Near the hold diffusions they meet the ring's n-well
junction first, which collects them into VDD before they can discharge hold. ngspice has no
carrier diffusion in the substrate, so this collection cannot be simulated. The ring's electrical
cost is in the extraction instead. Its junction hangs on VDD, not on hold.

### Hold shielded from the photodiodes

Every photodiode's voltage falls through the whole hold time, by up to about 2 V at the span
bottom, so any capacitance from a diode to hold becomes droop. In the first drawing the
capacitor generator's TopMetal1 sheet covered the whole top plate, and its edges lay 1.0 and
1.4 um from the pixel's own diode and the diode above. That coupled 0.21 fF and 0.20 fF onto
hold. droop_pixel read 1.56 mV at ff_hot, and a pixel under lit neighbours about 3 mV.

The top plate now keeps a single TopVia1 at its right edge, midway between the two diodes, under
the shortest TopMetal1 tab the rules allow. The bottom plate on VSS, 0.6 um wider than the top
plate all round, shields the rest. SMP's Metal1 crosses Msmp's channel, so its hold and PD
contacts do not face each other. The follower's gate is contacted from below only, and a Metal2
line on VDD under hold's wiring screens it from the diode (without it hold's coupling to its own
diode rose from 0.009 to 0.034 fF). A VSS fence beside the diode does not help, because in
Magic's fringe model only metal lying over the diode shields it, and that would shade it. So
distance does the rest, and the pitch grew from 33.6 to 34.6 um (0.024 fF in all at 33.6 um,
0.019 fF at 34.1 um). The capacitor script keeps the plate's lower right corner fixed, so its
size is one figure (cap_side).

The couplings below come from the C-only extraction of Magic 8.3.629: the pixel alone from
`signoff extract signoff/pixel.toml pixel`, the column figures for row 7 of `signoff extract
signoff/column.toml column`.

| Coupling from hold to | Before the shield | Now |
|---|---|---|
| own PD | 0.212 fF | 0.0091 fF |
| PD of the pixel above | 0.195 fF | 0.0056 fF |
| PD of the pixel below | 0 | 0 |
| COL | 0.16 fF | 0.12 fF |
| own RSEL (other rows' RSEL: 0) | 0.11 fF | 0.06 fF |
| CRST | 0.29 fF | 0.30 fF |
| SMP | 0.29 fF | 0.30 fF |
| DRST | 0.02 fF | 0.01 fF |
| VRST | 0.05 fF | 0.04 fF |

Hold now couples 0.015 fF to all photodiodes together. droop_pixel is 0.068 mV at ff_hot, and
droop_column, a span-bottom pixel under two lit neighbours, 0.108 mV (signoff/pixel.toml and
signoff/column.toml runs, 2026-12-23). The lag at ff_hot fell from 0.083 to 0.003 mV with the
shield in the same bench, because the lit pixel's own diode no longer pulls its hold after SMP.

The hold node of the extracted cell is made up as follows.

| Part of C_h | Value | Source |
|---|---|---|
| MIM, 12.9 x 12.9 um | 251.7 fF (226.7-276.6 fF, min to max) | 166.4 um2 at 1.5 fF/um2 and 51.6 um at 40 aF/um |
| Follower gate, Msf 2/1 | about 9.3 fF | W L at 4.65 fF/um2 |
| Junctions, hold sides of Msmp and Mrst_h | about 0.24 fF | 0.20 um2 and 2.6 um extracted, the kit's hv NMOS junction at 0 V |
| Wiring | 4.3 fF | extracted capacitors on hold, 2.5 fF of it to VSS |
| Total | about 265 fF at typical | |

The model bench gives 233 fF at ff_hot_lv (cap bcs) and kT/C of 145.5 uV there, inside the
plan's 148 uV (row ktc).

### Dark current

The dantenna model carries the junction's reverse saturation current, so a dark photodiode
integrates dark current. At ff_hot it is about 1.3 pA, and a dark PD falls 18 mV over the
benches' 4.4 us frame. Every frame sees the same, so it is an offset of the dark level. Only the
first frame after power-up differs, because its dark current runs only from the power-up reset.

## column

The column is sixteen pixel instances on one COL (spice/column.spice). They share VDD, VRST, VSS,
DRST, CRST and SMP, and each has its own RSEL0..15 and PD0..15. Each pixel is its own instance, so
each draws its own mismatch.

layout/column.tcl draws it as one cell, 20.6 x 553.6 um: it reads the pixel's GDS and places it
sixteen times at the 34.6 um pitch (Xpix0..Xpix15), and the column is extracted whole, so every
channel row sees the coupling between pixels. The hold nets come out as xpix0_hold to
xpix15_hold. Straps join the row lines of the frame signals right of the diodes: CRST on Metal4
nearest the diodes, then a VDD strap, then SMP, and DRST on Metal5 above the VDD strap. CRST
takes the place nearest the diodes because both its edges fall while the diodes float. The
extraction gives these couplings.

| Net pair | Coupling |
|---|---|
| COL to VRST | none extracted (51.2 fF with COL beside VRST) |
| COL to CRST, SMP and DRST | 3.1 fF in all (13.7 fF before) |
| COL to each RSEL | 0.14 fF |
| COL to each PD | 0.55 fF |
| COL, all wiring | 81 fF |
| DRST to SMP | 15 fF (140 fF with the straps side by side on Metal4) |
| DRST to CRST | 8 fF |
| CRST to SMP | 11 fF |
| DRST to each PD | 0.64 fF |

A read lifts every other hold in the column through its follower's gate while COL sits at the
read level: 41.8 mV at tt, 2.0 mV left 70 ns after RSEL falls (spread bench, read_lift_mv and
lift_residual_mv). Every read sees the same lift, so it sits in the gain. SMP's falling edge
puts a pedestal of -4.5 mV on each hold (smp_pedestal_mv), the same for every pixel.

## colclamp

The column clamp keeps COL from falling far below the span when a read selects a pixel whose
hold lies far below it. At the slow corners its level lies below the buffer's floor, so OUT of
such a read sits on the floor. It acts as a seventeenth follower on the column. Mcl matches the
pixel's Msf and Men its row select Msel, so while CSEL is high the clamp behaves like a selected
pixel whose hold sits at vg. COL then never falls below what a hold at vg would read. A
pixel inside the span holds COL well above that level, and Mcl stays in weak inversion.

| Port | Function |
|---|---|
| VDD | 3.0-3.6 V, the divider and the clamp's drain |
| VSS | ground and the NMOS bodies |
| CSEL | the column select's gate line; the clamp acts while it is high |
| CRST | the hold reset line; the clamp acts while it is high too |
| COL | the column line |

- vg is 0.332 VDD from an rhigh divider (unit segments 10/1 um, 20 above and 10 below, about
  7 uA at tt), so the ratio holds over the corners. The dark level rises one to one with VDD and
  vg by a third, so the room between the span bottom and vg is smallest at 3.0 V, about 0.3 V of
  hold at ss_cold.
- vg is a trade. The hv NMOS hands over slowly below threshold (about 46 mV per e-fold at -20 C,
  65 mV at 85 C), so a higher vg pulls on the span-bottom read: at 0.365 VDD it moved 1.6 mV at
  ss_cold and 2.7 mV at ss_hot. A lower vg lets COL fall further on an over-lit read. At VDD/3
  the bottom read moves 0.06 mV at ss_cold and 0.29 mV at ss_hot.
- Men keeps COL at 0 V between reads. A clamp that is always on left COL idling at 0.19 V, and
  every in-span read then moved by 2-5 mV, because the follower's channel charge at the start of
  a read depends on where COL idled.
- Cvg (cap_cmim, about 1 pF) holds vg while Mcl's gate charge changes at the CSEL edge.
- Mfr, beside Men with its gate on CRST, holds COL up through the hold reset. CRST's flush pulls
  all sixteen holds from about 2.6 V to VAB at once, and their followers' gates pulled COL and
  every unselected sfd node to -0.13 V, which put 3.73 V across each off Msel at 3.6 V. With Mfr,
  COL sits near 0.5 V during CRST and its lowest point over a frame and four reads is -0.05 V
  (SMP onto eight over-lit holds). COL drops back to 0 V before SMP ends, so every hold takes the
  same small step. The stress bench gives 0.081 V over VDD at ff_hot and 0.091 V at ss_cold with
  3.6 V (2026-12-24), against 0.134 and 0.103 V before.
- We tried a higher vg, 10/28 of VDD, for more room above the buffer's floor (COL 0.158 V at
  ss_cold in the clamp's own bench), and the inl bench went from 0.197 to 0.357 % at ss_hot and
  from 0.188 to 0.244 % at ss_cold, because Mcl already conducts at the span bottom there. The
  divider stays at VDD/3.

| Corner | Dark to over-lit read, before | With the clamp | Over-lit OUT, before | With the clamp |
|---|---|---|---|---|
| tt | 47.2 ns | 43.2 ns | 0.243 V | 0.288 V |
| ss_cold | 108.0 ns | 53.8 ns | 0.034 V | 0.118 V |
| ss_hot | 143.7 ns | 67.5 ns | 0.046 V | 0.153 V |
| ff_hot | 45.7 ns | 51.9 ns | 0.434 V | 0.462 V |
| ff_hot_lv | 97.5 ns | 41.1 ns | 0.194 V | 0.261 V |

These come from the settle bench (`signoff sim ... settle`, 2026-12-23) on the extracted pixel,
select, driver and core with the clamp from its schematic, before the column was extracted whole.
A clamp whose gate is driven by a comparator sensing COL would hand over sharply and leave the
span bottom untouched; it is not built.

### Drawing

The clamp is drawn in layout/colclamp.tcl, 20.6 x 46.3 um, the pixel's width, so it sits at the
foot of the column with COL and VDD on the pixel's Metal2 lines. The divider is one array of 30
rhigh segments of 10/1 um at a 1.48 um pitch, 10 for Rbot below and 20 for Rtop above, so both
resistors are made of the same segment. Cvg (19.4 x 34.02 um, the sheet's 660 um2 in a plate that
fits the width) lies over the divider on Metal5 and TopMetal1, with its VSS plate shielding
everything below. Mcl, Men and Mfr sit in one row above the VSS rail. The extraction gives vg
0.334 VDD (0.332 on the sheet), 8.6 fF of wiring from vg to VSS and 3.9 fF from COL to VSS. Its
own configuration, signoff/colclamp.toml, judges the floor that the clamp holds with CSEL high,
an ideal 5 uA sink and no pixel on the column (row colclamp_floor, at least 0.1 V, where the
core's sink still carries 88 % of its current):

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_hot_lv |
|---|---|---|---|---|---|
| COL floor (V) | 0.234 | 0.102 | 0.128 | 0.373 | 0.211 |

These come from `signoff run signoff/colclamp.toml` (2026-12-24). CRST alone gives the same
levels. The margin at ss_cold is thin: in a mismatch run of the clamp alone at ss_cold (20
samples, a copy of the configuration with samples set) the floor spread down to 0.096 V, and 3 of
the 20 samples fell below 0.1 V. No row judges the floor under mismatch.

## lvlsh

Twenty-one level shifters drive the pixel gates, the reset drain and the column select from the
sequencer's VDDD outputs. IN passes an lv inverter and two cross-coupled lv NANDs on VDDD, whose
outputs gate_a and gate_b drive the pull-downs Mpd_a and Mpd_b of an hv latch with long-L PMOS
pull-ups. Each latch node drives a small hv inverter (Mdrv, Mdrvb), and these drive the output
inverters, whose low rail is VLO.

| Port | Function |
|---|---|
| VDD | 3.0-3.6 V, the latch, the Mdrv inverters and the outputs |
| VDDD | 1.08-1.32 V, the input inverter and the NANDs (lv devices, n-well on VDDD) |
| VSS | ground and every NMOS body |
| VLO | low rail of the output inverters: VSS, or VAB for the DRST and VRST drivers |
| IN | logic input at VDDD |
| OUT | VLO..VDD, high while IN is high |
| OUTB | the complement of OUT |

### Keeping the nodes within the rails (F16)

Two things pushed the first cut's latch nodes 0.3-0.5 V below VSS, and the circuit answers each.

A chain of two inverters always releases one pull-down before it turns on the other on one of
the two edges. The released node, still low, then floats while the other latch node falls by
VDD in about half a nanosecond, and the cross-coupled PMOS's gate-drain (channel) capacitance
pulls it below VSS. The NANDs are cross-coupled, so a pull-down's gate falls only after the other
gate has risen (make before break). Mlimit, a long lv NMOS with its gate on VDDD, is the only
path to VSS for both NAND stacks, so a pull-down's gate falls over about 1 ns and the low node is
held until the other node is down. Slower inverters alone did not do it (doc/failures.md).

In the channel, DRST's rising edge opens sixteen reset devices while the VRST driver is still
switching, and the over-lit photodiodes near 0.4 V pull the VRST line down. The first cut's
output devices carried that pull into the latch node through their gate-drain capacitance
(-0.34 V at ss, 3.6 V, with the NANDs already in). Behind the Mdrv inverters the latch sees only
their gates. The outputs then needed sizing of their own: an output that drives nothing (the VRST
driver's OUT, the DRST driver's OUTB) is kicked past its rail by out_gate's edge through Mout's
gate-drain capacitance, most of all with VLO at VAB, where Mout_n conducts only once out_gate is
above VAB + Vth. Weak Mdrv against large Mout gates keeps that kick below 0.1 V.

### Sizes

- Minv_p/Minv_n 0.6/0.13 and 0.3/0.13 drive two lv gates.
- The NAND pull-ups Mga_p*/Mgb_p* are 0.15/0.25, minimum W, and turn a pull-down on in about
  0.5 ns. A faster edge lifts the high latch node over VDD through Mpd's Cgd. Their L, and that of
  the pull-down switches Mga_n*/Mgb_n* (0.3/0.25), is 0.25 um so that the four stacked gate
  contacts keep their metal 1 space in the drawing.
- Mlimit 0.15/1 sinks 13-17 uA over the corners. Long switching NMOS in its place kicked the NAND
  outputs 0.15-0.2 V past the lv rails through their large gate area.
- Mpu 0.3/1.5 gives 17 uA at ss_cold, so that Mpd (4/0.45, 110 uA at Vgs 1.08 V) wins by about
  6.5 times. The latch still flips at VDDD 0.85 V at ss_cold, in 7.5 ns.
- Mdrv_p/Mdrvb_p 0.5/0.8 and Mdrv_n/Mdrvb_n 0.3/0.6, against Mout_p/Moutb_p 5/0.4 and
  Mout_n/Moutb_n 2.5/0.45. Mout_p holds the line at VDD while out_gate rises, and the large Mout
  gates slow out_gate's edge.

No path conducts at rest. The rest current is leakage, 0.02-0.1 nA at the slow corners, 0.23 nA
at tt and 4-5.6 nA at the fast ones.

### Figures

The lvlsh bench drives X1 (VLO at VSS) and X2 (VLO at VAB) into 150 fF, and a pair X3/X4 wired
as the VRST and DRST drivers of a row of sixteen over-lit photodiodes. excursion_v is the
farthest any node of the four goes past its rails (VSS and VDDD for lv nodes, VSS and VDD for
hv nodes), and vmax_dev_v the largest voltage between two terminals of one device, over both
edges. The target for vmax_dev_v is VDD + 0.1 V.

Extracted cell alone (C only, Magic 8.3.629), `signoff run signoff/lvlsh.toml -j 2`, and the
crossing at ss, -20 C, 3.6 V, VDDD 1.08 V from `signoff sim signoff/lvlsh.toml lvlsh --corner
ss_cold --at vdd=3.6`:

| Corner | delay_ns (worst of 8) | excursion_v | vmax_dev_v | VDD + 0.1 |
|---|---|---|---|---|
| tt | 3.39 | 0.084 | 3.384 | 3.4 |
| ss_cold | 4.20 | 0.107 | 3.082 | 3.1 |
| ss_hot | 5.22 | 0.090 | 3.079 | 3.1 |
| ff_hot | 3.33 | 0.074 | 3.671 | 3.7 |
| ff_hot_lv | 3.95 | 0.067 | 3.071 | 3.1 |
| ss, -20 C, 3.6 V | 3.97 | 0.106 | 3.690 | 3.7 |

The schematic (`signoff sim signoff/lavra-scan.toml lvlsh`) is faster by 0.8-1.5 ns and otherwise
close: delay 2.5-3.7 ns, excursion 0.066-0.084 V, vmax_dev within VDD + 0.085 V at every corner
and at the 3.6 V crossing. The largest excursions of the extracted cell are gate_a and gate_b,
0.1 V over VDDD while a pull-down's gate is released; on the hv side, out_gate and outb_gate
come closest to the target, because their tracks couple 0.95 fF and they switch against each
other. The first cut in the same bench reached 0.39-0.50 V of excursion and 4.10 V across a
device at ss, 3.6 V.

### Gate voltage above 3.3 V (F17)

The kit's process specification gives the thick-oxide devices a VGS maximum of 3.3 V and no
lifetime above it. At VDD 3.6 V these devices see more than 3.3 V between gate and source, at
every driver (3.61-3.67 V in the bench at ss_cold and ff_hot):

| Device | Why its gate swings VSS..VDD |
|---|---|
| Mpu_a, Mpu_b | the latch PMOS, gate on the other latch node |
| Mdrv_p, Mdrv_n, Mdrvb_p, Mdrvb_n | inverters on the latch nodes |
| Mout_p, Moutb_p | gate on out_gate, source on VDD |
| Mout_n, Moutb_n | only with VLO at VSS (19 of the 21 drivers); with VLO at VAB they see 2.4 V |

The lv devices stay at VDDD + 0.1 V and Mpd at 1.4 V. Keeping the others at 3.3 V is not cheap.
The lines must swing rail to rail, since the pixel switches they drive need VSS and VDD, so each
output device would need its gate swing cut by 0.3 V at one end: two extra rails that follow VDD
(VSS + 0.3 V and VDD - 0.3 V) or a stacked, cascoded output with a mid-rail bias, a bias
generator and about twice the hv devices in each of 21 drivers, for the top 0.3 V of the supply
range. The latch PMOS would need a low latch level of 0.3 V, which leaves Mpd and Mout_n at a
gate voltage where they leak. The pixel's own switches see the same full-swing gates.

### Drawing

layout/lvlsh.tcl draws the cell in 24.6 x 14.2 um (349 um2) with the kit's generators: the lv
devices on the left in their own n-well on VDDD, the hv devices on the right under one
ThickGateOx marker with their n-well on VDD, 4 um apart. IN enters on Metal3 on the left, OUT,
OUTB and VLO leave on Metal3 on the right. VSS runs along the bottom edge on Metal1 and 2 over a
p+ substrate tap, VDDD and VDD along the top edge over their n-well taps, so that a flipped copy
shares its rails with its neighbour. NMOS gates contact upward and PMOS gates downward into
the channel between the rows, drains and sources leave on Metal2 stubs to Metal3 tracks, and
Metal4 trunks join a net's tracks. The extracted latch nodes and pull-down gates carry about
6 fF of wiring each, which adds 1-1.5 ns to the delay.

![lvlsh layout](plots/lvlsh_layout.png)

## colsel

A transmission gate from COL to the output bus BUS (ports VDD, VSS, CSEL, CSELB, COL, BUS). It is
on with CSEL at VDD and CSELB at VSS. The NMOS body is on VSS and the PMOS body on VDD. COL spans
0.45-1.9 V.

- Ron is 1.6-4.3 kOhm over that range at ss_cold and 1.8-2.4 kOhm at ff_hot. With about 100 fF
  on BUS the time constant stays below 0.5 ns, against a 150 ns settling limit.
- Msw_n 1/0.45 sees up to 2.55 V of Vgs. Msw_p 2/0.4 is twice as wide for the holes' mobility
  and keeps Ron below 4.3 kOhm at the column's top.
- An idle copy adds about 1.5 fF of junction to BUS (about 22 fF for the fifteen idle ones). Its
  off-state leak is 14 pA at ff_hot with 1.9 V across, below 1 uV on BUS.
- Turn-off injects about 0.5-1 fC onto COL and 1.3-2.3 fC onto BUS, after the host's sample
  instant.

The select is drawn by layout/colsel.tcl in a cell of 20 x 9 um, the column pitch, so sixteen
abutted copies make the output bus. BUS crosses the cell on Metal3 at mid height. COL comes down
from the top edge on Metal2, and CSEL and CSELB come up from the bottom edge on Metal2. The VSS
rail (Metal1 on a p+ substrate tap) runs along the bottom edge and the VDD rail (Metal1 on the
n-well tap) along the top. The well and the ThickGateOx marker run edge to edge, so abutted
cells share them. Msw_n and Msw_p sit on one centre line, and their COL and BUS strips are joined
on Metal2 between them.

The extracted cell (C only, Magic 8.3.629) and the on-resistance from `signoff run
signoff/colsel.toml` (2026-12-23) are below. Ron is the worst over COL from 0.1 to 2.0 V, and
at every corner it lies near the top of that range. The limit of 10 kOhm gives 2 ns with the bus
and the buffer's input (about 0.2 pF).

| Figure | Value |
|---|---|
| BUS to VSS, one cell's segment | 1.23 fF (19.6 fF for the sixteen) |
| BUS to VDD, CSEL and CSELB, one cell | 0.76 fF |
| COL to VSS, VDD and the select lines | 0.67 fF |
| COL to BUS, across the switch | 0.62 fF |
| Ron, worst corner (ss_hot, COL 1.98 V) | 5.70 kOhm |
| Ron, best corner (ff_hot, COL 2.0 V) | 2.45 kOhm |

## amp

The output buffer is a two-stage Miller amplifier at unity gain into 5 pF (ports VDD, VSS,
NBIAS, INP, INN, OUT). Stage one is the hv PMOS pair Min_p/Min_n, bodies on their own well tied
to the tail, with the NMOS mirror load Mld_a/Mld_b. Stage two is the NMOS common source Mcs with
the PMOS current-source load Mld2. Cc, its bottom plate on the node cz, is in series with Rz of
about 1.5/gm(Mcs), which places the left-half-plane zero near 2 gm/Cc (about 550 MHz) without
any pole-zero cancellation (design review R9). The PMOS bias pb is made from NBIAS: Mnp sinks
5 uA from the diode Mpb.

At IBIAS 10 uA the currents are 5 uA in pb, 65 uA in the tail and about 215 uA in the second
stage. The amplifier is sized for a GBW of about 24 MHz (19 MHz at ss_hot), a second pole at
least three times the GBW at the slow corners, at least 69 deg of phase margin at every corner
with INP driven by a pixel follower, at least 25 V/us of slew both ways (I_tail/Cc and
(I_2 - I_tail)/5 pF), and at least 63 dB of open-loop gain for inputs from 0.45 to 1.9 V (gain
error at most 0.07 %).

- Min_p/Min_n 30/0.5 in 6 fingers, 32 uA each, common centroid. INP is driven by a follower of
  about 10 kOhm. The body on the tail lowers Vsg, so the input range reaches 1.9 V at VDD 3.6 V.
- Mld_a/Mld_b 12/1 in 2 fingers at 30 uA, common centroid. L of 1 um keeps the open-loop gain at
  or above 69 dB at an input of 0.45 V, and the pole at d1 stays above 500 MHz.
- Mtail 13 x 5/1, about 0.25 V of Vsd. Mpb, Mtail and Mld2 share one 5 um finger and one L.
- Cpb, cap_cmim 26 x 26 um (about 1 pF) from pb to VDD, holds pb while OUT and the tail swing.
- Mnp 10/2 matches the core's Mb (the same L and 10 um fingers), so the mirror ratio holds over
  Vds.
- Mcs 200/0.5 in 20 fingers, in weak to moderate inversion, 2.9 mS at ss_hot. Its second pole is
  gm/(C_L + C1 + C1 C_L/Cc). Vdsat is about 0.15 V, so it stays saturated at OUT = 0.45 V.
- Mld2 40 x 5/1. Channel-length modulation lifts its 200 uA to 215 uA. Vsd is at least 1.1 V at
  OUT = 1.9 V.
- Cc, cap_cmim 36 x 36 um, 1.94 pF (+-10 % at wcs and bcs). Its substrate parasitic hangs on cz
  behind Rz and not on o1.
- Rz, rppd 2 x 3.1 um, about 440 Ohm at tt. W of 2 um makes the +-0.01 um width spread matter
  less.

## colsrc and core

colsrc is the column current sink Mcol, one 10/2 finger mirrored from the bias diode Mb (20/2 in
two fingers at IBIAS 10 uA), so I_col is 5 uA. core holds the amplifier, colsrc and Mb, and it is
the drawn cell (layout/core.tcl): ports VDD, VSS, IBIAS, COL, INP, INN, OUT. The channel ties INN
to OUT.

## ramp

The ramp is the column ADC's shared reference (first cut, schematic only). It is a Miller
integrator that sinks a mirrored copy of IRAMP out of its virtual ground, so the current
source's Vds stays fixed and the ramp stays straight, and every column couples RAMP onto its
comparator through C2. Its amplifier is the buffer's two-stage topology, sized afresh for 20 pF
on RAMP and for fast settling of its start and step levels.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IRAMP | in | 1 uA sunk into Mdi; sets the slope |
| RST | in, VDD level | high: Cr shorted, RAMP follows the reference |
| STEP | in, VDD level | low: reference rhi (the level during AZ); high: rlo, about 104 mV lower |
| FAST | in, VDD level | high: 10-bit mode, four times the current |
| RAMP | out | the ramp, for 10 to 20 pF |

While RST is high the amplifier follows INP, which sits on rhi or rlo of a reference made of
Mpr's 20 uA in Rstep and the diode Mrd. A charge step onto Cr is impossible while Mrst holds it
shorted, so STEP moves the reference instead, from rhi to rlo after AZ, and every comparator
starts on the same side. When RST falls, Msk draws IRAMP out of INN and RAMP rises at IRAMP/Cr:
43.5 mV/us at tt, 0.71 V in 4096 counts of 4 ns. With FAST high, Mfast adds Mfk's three units,
so the slope is four times steeper while the step and the bias stay the same. With FAST low,
Mdump takes Mfk's current to VDD, so those units stay saturated and a change of mode does not
kick the mirror gate.

The count starts 150 ns after RST falls. A Miller integrator lags its ideal line by
slope/(2 pi UGF), about 1.5 mV in 12-bit mode and 6 mV in 10-bit mode, and the lead-in lets that
lag settle; the larger step (104 mV) pays for the rise during the lead-in. In a conversion, AZ
ends 500 ns after RST rises and STEP rises then, RST falls 300 ns later, and the count starts at
950 ns. IRAMP is 1 uA into a node at 1.22-1.33 V, and the cell draws about 104 uA from VDD.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_lv |
|---|---|---|---|---|---|
| start level (V) | 0.795 | 0.882 | 0.808 | 0.694 | 0.693 |
| step, 12-bit (mV) | 104.4 | 113.5 | 115.4 | 95.5 | 95.0 |
| step left when a 10-bit count starts (mV) | 80.9 | 92.2 | 95.1 | 69.5 | 69.1 |
| window over 4096 counts (V) | 0.713 | 0.649 | 0.647 | 0.787 | 0.787 |
| slope error 12-bit / 10-bit (% of window) | 0.0002 / 0.0012 | 0.0004 / 0.0007 | 0.0004 / 0.0011 | 0.001 / 0.0045 | 0.0005 / 0.0051 |
| start / step settling to 0.1 code (ns) | 241 / 172 | 257 / 182 | 307 / 222 | 329 / 226 | 292 / 228 |
| power with IRAMP (mW) | 0.348 | 0.315 | 0.315 | 0.381 | 0.316 |

These come from the adc_ramp bench on the schematic with 20 pF on RAMP (`signoff sim` at each
corner, 2026-12-24); its rows are in signoff/lavra-scan.toml. Not yet done: mismatch, the
drawing, and the ramp's noise. A .noise run of the ramp alone (tt models at 85 C, reset mode,
60 kHz-1 GHz) puts about 95 uV rms on RAMP against the plan's 20 uV line; meeting that at this
settling speed needs about 1 mS of input gm and tens of pF of reference capacitance, beyond the
0.6 mW shared budget. The ramp drives 10-20 pF, about sixteen columns; a real array needs a
scaled output stage or a buffer. The window at cap wcs is only 1 % above 0.64 V, so IRAMP may be
at most about 1 % low.

## comparator

The comparator is the column ADC's decision cell (first cut, schematic only). S_in (Msin)
connects C1 to COL only while CONV is high, and C1 and C2 (2 pF each) sum COL and RAMP onto the
preamplifier's input x. The preamplifier is one NMOS common source, M1, whose load Mp1 has its
gate on VSS, so the cell needs no bias line. While AZ is high, Maz closes M1 around itself and x
stores the trip point. Co1 on o1 limits the band. M2 and Mp2 are a ratioed copy of stage one, so
they trip where AZ left o1. Mls and an lv inverter bring OUT down to VDDD, and OUT rises when the
ramp crosses the pixel's level.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VDDD | supply | logic supply for OUT |
| CONV | in, 0/VDD | high: C1 on COL (S_in); needs at least COL + 1.9 V |
| AZ | in, 0/VDD | high: x shorted to o1; needs at least 2.4 V |
| COL | in | the column |
| RAMP | in | the shared ramp |
| OUT | out, VDDD | rises at the flip, low from AZ until then |

A conversion must keep an order. CONV rises before the ramp resets, because a ramp reset onto a
floating C1 plate pulls it to -0.19 V. AZ closes once COL has settled on the reference (150 ns
with a 10 kOhm follower and 1.1 pF) and stays closed at least 480 ns; an AZ that starts with S_in
leaves a residue that depends on the previous row (0.98 ns of delay spread at ss_hot). STEP
follows AZ, then the pixel is selected, and the count starts at 1 us. M2 is a fifth stronger
than its share, so OUT stays low while AZ is closed; the latches take OUT's first rise during
the count.

Sizes: Msin 2/0.45 (about 1 kOhm), C1 and C2 each two halves of 19 x 35 um (to be drawn C1a C2a
C2b C1b, x on the top plates), M1 4 x 10/1 (170 uS at 9 uA, tt), Mp1 4 x 0.5/20, Maz 0.6/0.45,
Co1 9 x 9 um (0.12 pF), M2 12/1, Mp2 0.5/20, Mls 1/0.45, Mpl lv 0.15/10, Mop and Mon lv 2/0.13
and 1/0.13. The current follows (VDD - |Vtp|)^2 and the mobility: 6.0 uA at ss_hot, 10.4 uA at
ff_hot.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_lv |
|---|---|---|---|---|---|
| delay 12/10-bit (ns) | 140.9/101.1 | 143.1/103.6 | 219.4/154.2 | 147.3/103.5 | 176.2/125.8 |
| delay spread over the window 12/10-bit (ns) | 0.128/0.177 | 0.210/0.270 | 0.442/0.534 | 0.084/0.131 | 0.216/0.287 |
| offset at the flip 12/10-bit (mV) | 6.02/17.28 | 6.12/17.70 | 9.37/26.35 | 6.29/17.69 | 7.53/21.50 |
| kickback on COL 12/10-bit (mV) | 0.044/0.135 | 0.039/0.160 | 0.033/0.141 | 0.049/0.206 | 0.044/0.178 |
| power 12-bit (uW) | 31.75 | 24.54 | 18.20 | 38.32 | 21.42 |
| comparator noise at COL (uV) | 23.8 | 19.6 | 27.8 | 34.2 | 32.8 |
| AZ kT/C at COL (uV) | 65.0 | 59.7 | 70.9 | 71.0 | 71.0 |

These come from the adc_comparator bench on the schematic (`signoff sim` at each corner,
2026-12-24), whose rows are in signoff/lavra-scan.toml, except the two noise lines, which come
from a .noise run at the trip point (10 kHz to 1 GHz at o1, divided by the gain from RAMP) kept
outside the project; a transient at ff_hot with M1's noise injected gave 31.5 uV against 34.2.
Each bench run makes five conversions at each slope; the first only primes, and COL sits 0, 0.2,
0.4 and 0.55 V below the reference behind 10 kOhm and 1.1 pF. The delay is a fixed offset of
about 35 codes in 12-bit mode and 25 in 10-bit mode. Over 20 mismatch samples at tt, C1 against
C2 gives a gain sigma of 0.049 % (row adc_cmp_gain_sigma), and the delay's own bend stays at
0.006 ns or less. Known limits: stage one's band is 0.5-1.3 MHz at its trip point, not the plan's
7 MHz, because the 35 uV noise line needs it at this current; M2, Mls, Mp1 and Mp2 see VDD from
gate to source, 3.6 V at the top of the supply (the stress bench does not run the converter
yet); VDD ripple reaches x at about 3 %, common to every column, so a shared bias port would be
better; S_in kicks COL by 3.5-5.3 mV as it opens after a conversion; about 0.1 LSB of the
previous row remains at ss_hot. Not done yet: the drawing and its extraction.

## refrow

The reference row is the column ADC's dark reference (first cut, schematic only), one a column.
It is five pixels' front ends with their photodiodes and their holds joined, read through one
follower. It shares the pixel's VRST, DRST, CRST and SMP lines, so it is reset and sampled with
every frame and its hold carries the dark level of the present corner, supply and temperature,
with the pixel's reset mix and SMP pedestal. A conversion reads it first, and the comparator's
auto-zero stores its COL level. Each pixel's code is then measured against it, which removes the
follower's Vgs and the soft reset's level from the code (design review J2).

| Port | Function |
|---|---|
| VDD | 3.0-3.6 V, the follower's drain through Msel1 |
| VRST | the pixel's reset line |
| PD | the five joined photodiodes; left open in the channel |
| DRST, CRST, SMP | the frame lines shared with the sixteen rows |
| RSEL | the reference row's own select |
| COL | the column line |
| VSS | ground and the NMOS bodies |

- Every device is the pixel's at the pixel's size. With five copies the charge per fF of hold is
  the pixel's: the soft-reset current per capacitor, the SMP charge and off leak, and the share
  ratio (0.507 for both at tt). A 4x hold with the same switches would shift the soft-reset
  level by about n Ut ln 4, some 50 mV.
- The photodiodes are the pixel's dantenna. In the layout a Metal5 shield on VSS is to cover them,
  so they carry the pixel's dark current and collect no light; the sheet cannot show the shield.
- Only Msf1 is read, at the pixel's 5 uA and so at its Vgs. Msel2-5 have their gates on VSS, so
  Msf2-5 stay on the joined hold as four unselected pixels' followers. They are needed because a
  read lifts a hold through its follower's gate as COL rises from 0 V (about 42 mV in a pixel);
  with one follower the reference took a fifth of that lift and read 31 mV below a dark pixel.
- The joined hold is 1270 fF at tt, so its frozen kT/C is 0.45 of a pixel's (57 uV against
  127 uV). Four copies would sit at exactly half, with nothing to spare.
- Its dark level is an average of five soft resets. Between columns it spreads 7.3 mV sigma at
  COL, against 12.6 mV for a pixel (adc_refrow over 20 mismatch samples at tt, margin sigma
  13.6 mV; four sigma of it, 54 mV, fits inside the 65 mV step).

The adc_refrow bench reads the reference and one dark pixel on a 5 uA sink after a flush and two
frames, each 300 ns after its RSEL rises (row adc_refrow_margin, -4 to +14 mV, at 3.0 and 3.6 V).
With the drawn pixel the reference reads 1.5-3.9 mV above the dark pixel at every corner and both
supplies, while VDD minus the dark hold moves from 0.83 to 1.09 V. With both cells as schematics
it reads 2.7-3.6 mV below, 0.4 mV inside the row's lower limit, so the drawing of the reference
row must keep its extraction close to the pixel's.

## ADC logic (rtl/adc.sv)

The shared counter holds its count in binary and its Gray code in flip-flops, so exactly one bit
of the bus changes at each 4 ns edge; it counts 0-4095, or 0-1023 with fast. Each column
captures the Gray code in twelve flip-flops clocked by its comparator's output, keeping only the
first rising edge of a conversion (a flag stored at the start), so a chattering comparator
keeps its first code, and a comparator that never rises during the count, or is already high at
its start, reads full scale. The code is converted to binary in the count clock's domain, and
valid rises four count cycles after the last count. A plain yosys synthesis with the kit's
typical library (not yet the project's flow) gives 249 cells, 60 flip-flops, 29 of them a
column's. `make adc-check` runs Verilator and Icarus lint and the self-checking testbench
(rtl/tb/adc_tb.sv: flips at known counts in both modes, random flips, full scale, a flip in count
0, chatter, a start while busy, the one-bit Gray property at every edge, and the reset test on
every output), row adc_logic. The planted fault adc_late_latch makes the Gray bus lead the count
by one, so every code is one count late (47 failed checks).

The sequencer does not yet ask for conversions. It will need a convert bit beside rd with the
10/12-bit choice, the lines CONV, AZ, RAMP_RST, RAMP_STEP, RAMP_FAST and the reference row's
RSEL through level shifters, and the code with its valid; the 250 MHz count clock must come from
the same source as the 20 ns clock, five count cycles to a sequencer cycle. On the 20 ns grid a
conversion runs: CONV, the reference's RSEL and RAMP_RST at 0 ns, AZ from 160 to 500 ns, STEP at
520 ns, the reference deselected at 540 ns and the pixel selected at 560 ns, RAMP_RST released
at 820 ns, the count from 980 ns for 4096 x 4 ns, and the code 16 ns after it ends: about 17.4 us
(5.1 us in 10-bit mode).
