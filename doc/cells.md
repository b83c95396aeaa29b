# Cells

The channel is built from six leaf cells drawn in xschem (xschem/*.sch). Each sheet carries a
short reason beside every sized device. This page keeps the longer reasons, the operating
points behind them and the ports. All devices are sg13_hv (thick oxide) except the level
shifter's input inverters, which run on VDDD.

## pixel

| Port | Function |
|---|---|
| VDD | 3.0-3.6 V, the follower's drain through the row select |
| VRST | reset drain of PD and hold, VAB during the flush and VDD for the soft reset |
| PD | photodiode node (the bench's photodiode model sits outside the cell) |
| DRST, CRST, SMP | diode reset, hold reset, sample (DRST's off level is VAB) |
| RSEL | row select |
| COL | the column line |
| VSS | ground and the NMOS bodies |

The photodiode is reset by Mrst_pd, integrates, and SMP then shares its charge onto the hold
capacitor Csh, which Mrst_h has reset just before. The follower Msf reads hold onto COL whenever
RSEL is high, as often as the host asks.

- Mrst_pd 0.6/0.6. Its off level VAB clamps an over-lit PD near VAB - Vth, so the PD never
  forward-biases (the anti-blooming clamp). The long L keeps its subthreshold leak far below the
  span-bottom photocurrent.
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

## column (spice/column.spice)

Sixteen pixel instances share VDD, VRST, VSS, DRST, CRST and SMP. Each has its own RSEL0..15 and
PD0..15, and all drive COL. Each pixel is its own instance, so each draws its own mismatch. A
50 fF capacitor stands for 320 um of Metal2 column wire until the pixel is drawn.

## lvlsh

Twenty-one level shifters drive the pixel gates, the reset drain and the column select from the
sequencer's VDDD outputs (ports VDD, VDDD, VSS, VLO, IN, OUT, OUTB). Two lv inverters on VDDD
drive an hv latch with current-limited PMOS pull-ups, then hv output inverters whose low rail is
VLO (VAB for DRST and VRST, VSS for the others).

- Mpu 0.3/1.5 (minimum W, long L) gives 15-17 uA at Vsg 3.0 V at ss_cold. L is not longer because
  the pull-up alone charges the latch node (about 20 fF) on the slow edge.
- Mpd 4/0.45 has about 0.26 V of overdrive and flips the latch at VDDD 0.85 V at ss_cold in 8 ns.
- Mout_p is at minimum L, because a wider device would only load the slow latch node.
- Mout_n has its body on VSS. VLO is VAB (1.2 V) for the DRST and VRST drivers.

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
