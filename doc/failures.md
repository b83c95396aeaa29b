# Design failures: what failed, the cause, the fix

Each entry names the run that showed it. Runs are `signoff sim signoff/lavra-scan.toml BENCH
--corner C` (or a development copy of a bench) on 2026-12-22 unless another command is named.

## Pixel and benches

- **Hold droop read 4 mV in 100 us at ff_hot (limit 2 mV).** droop bench, ff_hot, reltol 1e-5.
  Cause: not the pixel. ngspice puts its default gmin (1e-12 S) across every device junction; on
  the floating hold node that is a leak of several pA, where the kit's junction and subthreshold
  leakage of the three devices on hold is about 15 fA (one-device .op at ff, 85 C, hold 2.69 V).
  Removing the hold-reset transistor from a copy of the pixel, or setting gmin to 1e-15, removed
  it. Fix: the benches with floating hold nodes run with gmin = 1e-15 (said in each deck). The
  figure left, 1.3-1.6 mV at ff_hot in the bottom case, is real: after the sample drops hold by
  0.6 V the follower's source node stays up (nothing pulls it down but the off row select) and
  sinks slowly, pulling hold down through the follower's gate-source capacitance.
- **Droop at reltol 1e-4 was off by a factor of two.** droop bench, ff_hot: 1.74 mV at 1e-4,
  1.49 at 1e-5, 1.49 at 1e-6 and 1e-7. Fix: reltol 1e-5 in every bench with a floating hold node.
- **Near-dark compression of the light-to-hold transfer.** typ, tt: the first 0.07 i_bot moved
  hold 13 mV where ~45 mV is linear. Cause: soft reset leaves PD and hold near VDD - Vth, so the
  sample transistor (gate at VDD) shares charge in subthreshold near dark and does not finish in
  200 ns. No limit of the specification covers the light-to-hold transfer (INL is hold to output);
  it stays a known property of the soft-reset pixel (README). The typ bench places its in-span
  levels so that they stay >= 40 mV apart (lavra/host.py).

- **Image lag of 50 mV and a dark level that climbed 66.8 mV over 30 frames** (lag bench at tt with
  the flush held off, 2026-12-22; review of the first cut, F10). Cause: the soft reset (VRST =
  VDD, gates at VDD) ends in subthreshold, so the level it reaches depends on where the node
  started. Fix: a flushed reset. VRST is pulled to VAB at the start of every reset, so PD and
  hold always start the soft reset from VAB. Lag is now below 0.001 mV and drift at most
  0.065 mV at every corner (lag bench).
- **Hold droop of 2.004 mV at the span bottom, ff_hot** (review of the first cut, F1). Cause: the
  follower's source floated while its row was off, relaxed by ~0.4 V in 100 us and moved hold
  through the follower's gate-source capacitance. Tried first, in a development copy of the droop
  bench at ff_hot (bottom 0.64 V below dark): a 1 um long row select gave 0.47 mV with the source
  left high and 0.56 mV after a read; a 1 um wide follower gave 1.07 and 0.16 mV; both together
  0.31 and 0.27 mV. The follower's own subthreshold climb after a read stayed in every variant.
  Fix: the row select moved to the follower's drain, so the source is COL, a driven node. Droop
  is now at most 0.004 mV at the 85 C corners (droop bench).

## Channel

- **Over-range read took 145.7 ns at ff_hot_lv** (settle, ff_hot_lv; review of the first cut,
  F11). Cause: with 10 uA in the column sink the follower's Vgs put an over-lit pixel's COL at
  0.14 V, where the column sink and the buffer's output stage leave saturation; OUT landed fast
  and then crept 4 mV. A column sink with half the Vdsat at 10 uA (40/2) did not help (147.8 ns).
  Fix: the column sink at 5 uA (Mcol one 10 um finger), which lowers the follower's Vgs by
  ~0.1 V: the same read takes 69 ns.

- **Read of an over-lit pixel took 161 ns at tt (limit 150 ns).** settle bench, tt, VAB 0.85 V.
  Cause: the over-lit pixel's hold (1.05 V) put COL at 0.13 V, below the buffer's output range
  (its output stage leaves saturation near 0.1 V): OUT stalled at 0.064 V and crept. Fix: the
  anti-blooming level VAB raised to 1.2 V, so an over-lit PD clamps higher; COL of an over-lit
  pixel is now 0.24 V at tt, and the worst read settles in 115 ns (ss_hot). The span the pixel
  gives stays >= 0.6 V at every corner (0.965 V at ss_cold, the span row).
- **Operating point of the whole channel failed at ff_hot** ('timestep too small' in the
  transient operating point; trouble named in a bench photodiode). Cause: the channel has no
  well-posed operating point (bistable level-shifter latches, floating hold nodes). Raising the
  iteration limits fixed ff_hot but broke tt. Fix: every channel bench starts from 0 V with `uic`,
  ramps the supplies in 20 ns and lets the reset flush set PD and hold, as at power-up.
- **INL by .dc through the whole channel took minutes a corner and stopped short in mismatch
  samples** (6, 4, 11, 9, 15 points of 25). Fix: hold is forced by a bench source that tracks the
  dark level and then steps down 25 levels of 25 mV, 200 ns each, in the same transient.

## Readout core (amp, colsrc, core)

- **PMOS bias sagged during slewing:** the 5 uA PMOS bias node was pulled through the gate-drain
  capacitance of the tail and the output load during 1.5 V steps; I_2 fell 18 % and the up slew
  rate to 26 V/us. Fix: 1 pF MIM from that node to VDD; tt settling of the amp alone, 83 -> 75 ns.
- **Driving INP from the pixel follower cost 10 degrees of phase margin** with a 60/1 um input
  pair (73.5 -> 63.8 deg at tt, 59.7 at ff_hot): its gate capacitance coupled the tail to INP.
  Fix: a 30/0.5 um pair; pm now 72.9 deg at tt and 69.1 deg at ff_hot.
- **Open-loop gain 59-61 dB at 0.45 V common mode** with a short second-stage NMOS. Fix: Mcs
  200/0.5 um in weak inversion and a 1 um mirror load: at least 63.6 dB (ss_hot).
- **pm bench found no unity crossing** (a bench failure): its operating point failed and fell back
  on a transient one with the 1 TH loop-break inductor. Cause: floating nodes in the dark-level
  pixel. Fix: that pixel's follower reads into its own sink; 100 GOhm from its hold to ground.

## Benches

- **lag bench stopped with 'timestep too small' at ff_hot** in the level shifter's latch
  (xdrv_smp.na) at the second frame's SMP edge. Cause: a 10 ns time-step ceiling over the
  integration let ngspice arrive at the edge with too large a step. Fix: a 5 ns ceiling.
- **signoff refused droop_mv = 0.004 as not in mV.** With the row select on the drain side the
  droop is microvolts. Fix: the bench lists droop_mv (and lag, drift_mv) as printed in mV.
- **read_spread showed "not measured" in a single-corner run.** `signoff sim ... inl settle
  spread ... --corner tt` during the style pass, 2026-12-23: spread_mv = 0.0256 was taken for a
  figure without its unit's prefix. The full run judged it met. Fix: the spread bench lists
  spread_mv in as_printed, as droop and lag do with theirs. The limit is unchanged.

## Core layout (layout/core.tcl)

Each was a first DRC or LVS run of the drawn core (`make layout`, 2026-12-23).

- **Metal2 spacing in every multi-finger row (M2.b, 0.21 um).** With `conn_gates 1` and the
  default gate vias the generator draws a Metal2 gate bar 0.105 um from every source and drain
  strip. Fix: `viagate 0`, so the gates join in Metal1; they leave each row through its diode
  link (Mb, Mld_a, Mpb) or, for Mcs, through a Metal1 bar to a via stack.
- **Metal2 area on the input pair's gate pads (M2.d, 0.144 um2).** The 0.5 um fingers with
  separate gates have 0.28 x 0.29 um pads. Fix: every pad gets a Metal2 stub towards its track.
- **ThickGateOx under 0.86 um along the guard rings (TGO.f).** The kit's ring procedures draw
  0.3 um of hv diffusion and the marker grows only 0.27 um each side. Fix: one thick-oxide marker
  over each hv band (a MASKHINTS_THKOX property).
- **Metal1 width and space at the PMOS rows' gate link (M1.a, M1.b).** The link started 0.17 um
  from a strip and only touched one gate bar. Fix: the link runs exactly from bar to bar.
- **Metal2 space at the pair's top gate stubs (M2.b).** The stubs started 0.03 um above the
  source and drain strips. Fix: they start at the gate pad.
- **Cc came out at 30 x 30 um.** The cap_cmim generator limits a side to 30 um unless told
  otherwise. Fix: `wmax 40 lmax 40` on Cc; LVS compares its size.
- **rppd without EXTBlock.** Magic writes Rz without the EXTBlock layer (signoff help drawn).
  Fix: a MASKHINTS_EXTBLOCK property on Rz.

- **The first clean-clone CI run ended SIGNOFF FAIL**: signoff/pending held a row for the
  stretch row dr_stretch, under which nothing fails (a stretch row without its bench is only
  printed). Fix: the row goes; the next run ended SIGNOFF OPEN.

## Level shifter

- **First sizing flipped with too little margin:** pull-up 0.5/1, pull-down 2/0.45 passed every
  corner, but at VDDD 0.95 V, ss_cold it took 12.9 ns and at 0.85 V it did not flip (design review
  R6). Fix: PMOS 0.3/1.5, pull-down 4/0.45, lighter output inverter: flips at 0.85 V in 7.9 ns.

## Sequencer and its bench

- `unique case` is ignored by Icarus ('sorry'): plain `case` with a default.
- The testbench hung under planted faults (bare `wait`): every wait has a time-out, so a fault
  fails a named check.
- Parallel `rtl-check` runs overwrote one testbench binary: each compiles in its own folder.
- A relative .vvp path is not found from a bench's run folder: the path uses `$ROOT`.
- Icarus 12 with -Wall prints 'sorry: constant selects in always_* processes are not fully
  supported' for a bit-select such as `count[3]` inside `always_comb`, which broke rtl-lint's
  silence when the read modes came in. Fix: the whole vector is compared (`count > 4'd7`).
- `git apply` run below the repository root skips every path without a word, so fault patches
  applied that way in a copy under build/ changed nothing and all three sequencer faults looked
  uncaught (`failures = 0`). Fix: checks of a patch by hand use `patch -p1` in a copy outside the
  repository; signoff applies the planted faults itself.

## Sequencer through the OpenROAD flow

- **Detailed routing took 30 iterations to clear one violation.** flow bench, first run (flow
  helper copy, 2026-12-23). Cause: a Metal3 pin placed on the right edge sat against the power
  ring's via stack. Fix: pins go on the top and bottom edges only (PLACE_PINS_ARGS). Routing is
  then clean after 4 iterations.
- **The clock tree had no wire load in OpenROAD's timing.** Cause: its SPEF reader does not find
  the clock buffers whose names carry the clock port's brackets (clkbuf_0_in_i[0]), and it gave
  84 warnings. The flow's own final report has the same fault. Fix: the bench times the routed
  netlist and SPEF in standalone OpenSTA, which annotates every net.

## Model

- **ngspice's integrated per-device noise was wrong.** model bench, tt, 2026-12-23: noise2 gave
  each finger of the core's Mcs 58.8 mV and the rppd Rz 0.31 V, while the total was 166 uV.
  Cause: ngspice 45's integrated totals of OSDI devices (the PSP MOS and the r3_cmc resistor)
  carry wrong values, although the generators' own totals are right. Fix: the model integrates
  the noise1 spectra of every generator itself and checks that the devices add up to
  onoise_spectrum and to ngspice's onoise_total.
- **The read path's operating point failed to converge.** model bench, path deck: gmin and
  source stepping failed and ngspice fell back on a transient operating point, which took 3 s a
  sweep. Cause: the fifteen unselected pixels' nodes are held only by subthreshold currents.
  There are no latches in the deck, so the transient operating point is sound. Each block runs in
  its own deck so that a sweep solves only its own circuit (51 s fell to 20 s a corner).

## Pixel: span at the clamp and over-light

- **The span at the clamp had 40 mV of margin.** span bench, ss_cold, 2026-12-23: the PD first
  reached its clamp at 1.09 x i_bot with hold 0.640 V below dark (0.650 V at ss_hot), against the
  plan's 0.7 V. Cause: the charge-sharing ratio C_pd / (C_pd + C_h) was 0.41 with the bench
  model's 200 fF junction. Fix: the photodiode is drawn in the cell as the kit's dantenna at
  342 um2, which raises the ratio; the span at the clamp is 0.712 V at ss_cold. The span-bottom
  photocurrent rose from 62 to 75 nA with it.
- **An over-lit PD went below ground at 20 uA.** span bench, ss_hot: the PD fell to -0.08 V with
  Mrst_pd at 0.6/0.6, so the junction was close to forward bias. Fix: Mrst_pd 1/0.6; the lowest PD
  is 0.049 V at ss_hot.
- **The over-lit read settles more slowly.** settle bench, ss_hot, schematic pixel, 2026-12-23:
  the read of the pixel lit at 10 x i_bot took 136.3 ns (65.6 ns before), inside the 150 ns limit
  but past the plan's 120 ns for the over-range read (F11). Cause: a larger share ratio and
  i_bot put the over-lit hold lower, and the benches' compressed integration adds
  I_ph x 200 ns / C of drain through the open SMP (F13), so OUT lands nearer the buffer's floor.
  Mended by the column clamp (the over-lit read, below).
- **Every photodiode coupled onto hold.** Extracted pixel, 2026-12-23: 0.21 fF from its own PD to
  hold, and 0.20 fF from the diode above in the column. droop_pixel read 1.56 mV at ff_hot, and a
  pixel under lit neighbours 2.99 mV (droop_column bench on a column of the first drawn pixel).
  Cause: the capacitor generator's TopMetal1 sheet over the top plate had its edges 1.0 and 1.4 um
  from the two diodes. Magic spreads an edge's fringe over every diode within its halo, and only
  metal lying over the diode shields it, so a VSS fence beside the diode does not help. Fix: one
  TopVia1 and a minimum TopMetal1 tab midway between the diodes, SMP's Metal1 screening Msmp's
  contacts, and a 34.6 um pitch. Hold couples 0.015 fF to all diodes together, droop_pixel is
  0.068 mV and droop_column 0.108 mV at ff_hot.
- **The dark level seemed to drift with the drawn photodiode.** lag bench, ff_hot: drift_mv rose
  from 0.065 to 0.858 mV with the drawn pixel, and to 0.869 mV with the schematic pixel that has
  the same dantenna, so the layout's coupling was not the cause. Every frame but the first gave
  the same hold within 0.03 mV. Cause: the dantenna model carries a dark current (about 1.3 pA at
  ff_hot, 18 mV on a dark PD over a 4.4 us frame), and the bench's first frame integrated it only
  from the power-up reset, 0.5 us. Fix in the bench: the drift is taken over the 30 frames after
  that priming frame, each with the full integration, and the priming frame's difference is
  printed (priming_minus_first_mv, 0.858 mV). drift_mv is 0.029 mV at ff_hot.
- **Over-lit reads on the buffer's floor.** settle bench, every corner, drawn photodiode: the read
  from dark to the over-lit pixel took 143.7 ns at ss_hot, 108.0 at ss_cold and 97.5 at
  ff_hot_lv, with OUT ending at 34-46 mV at the slow corners. Cause: the over-lit hold leaves the
  follower nearly off, so COL falls below 0.1 V and the buffer runs out of range. Fix: the column
  clamp, a follower matched to the pixel's on COL with its gate at VDD/3, enabled by CSEL. The
  read takes 41-67 ns at every corner. Two first tries failed. A clamp that was always on moved
  every in-span read by 2-5 mV, because COL idled at the clamp level. A gate at 0.365 VDD pulled
  the span-bottom read by 1.6-2.7 mV, because the hv NMOS hands over slowly below threshold.
- **The hold-capacitor fault never reached the run.** Its patch changed only the sheet, while the
  channel simulates the pixel extracted from the drawn GDS: the patched run printed the unpatched
  hold capacitance to the last digit. Fix: the patch sizes the capacitor in both the sheet and
  layout/pixel.tcl, its build redraws the pixel and the column, and it is aimed at the ktc row.
  Model bench at ff_hot_lv: c_hold 233.5 fF, ktc 145.5 uV unpatched; 120.4 fF and 202.7 uV
  patched (dr 67.07 and 65.98 dB).

## Stress bench and the drawn column

- **The span bench stopped at ss_hot.** First clean-clone CI run of 6c31b32: span at ss_hot and
  ff_hot_lv ran into signoff's time-out, and with the photodiodes started at VAB the run at
  ss_hot ended in 'timestep too small' at 15.9 ns on pixel 15's dantenna. Cause: the over-light
  pixel, lit at 20 uA from t = 0, pulled its PD through the dantenna's breakdown step while the
  supplies ramped, before any reset held it. Fix: that pixel is lit at 200 ns, inside the
  power-up flush and before the first frame, from which the over-light minimum is taken. span
  met at every corner (0.713 V at ss_cold) and overlight 0.049 V at ss_hot, CI run of 93981f7.
- **The model's read path forced a dead node.** Same first CI run: model_inl_gap 983 % at tt and
  dr 65.12 dB at ff_hot_lv. Cause: with the column extracted whole, pixel 0's hold is the net
  xpix0_hold, and the command bench's deck still forced xcol.xpix0.hold, a new node that moved
  nothing, so COL stood still through the sweep and the noise deck read no follower. Fix: the
  deck forces xcol.xpix0_hold, and the model now stops when its sweep does not move COL.
  model_inl_gap 0.0063 % and dr 67.00 dB at ff_hot_lv, CI run of 93981f7.

- **COL kicked below ground by the flushed reset.** stress bench, ss_cold at VDD 3.6 V, column
  extracted whole: COL went to -0.27 V when VRST fell from VDD to VAB. Cause: VRST's Metal2 ran
  0.48 um from COL over the whole column, 51 fF into a line that only the 5 uA sink holds at
  0 V. Fix: COL moved to the pixel's left ring, away from VRST and the straps; no coupling to
  VRST is extracted.
- **SMP kicked below ground by DRST.** Same bench: the DRST, CRST and SMP straps ran side by side
  on Metal4, 140 fF between DRST and SMP, and SMP went to -0.31 V at ss_cold and -0.35 V at ff_hot
  when DRST fell to VAB. Fix: DRST on Metal5 above a VDD strap between CRST and SMP (15 fF);
  SMP's lowest is -0.07 V.
- **The hold flush still pulls COL below ground.** Same bench, after both fixes: when CRST's flush
  pulls all sixteen holds from about 2.5 V to VAB, the followers' gate capacitance carries the
  fall onto COL and the sfd nodes, to -0.103 V at ss_cold and -0.134 V at ff_hot. Msel then has
  3.73 V across it, over the stress row's VDD + 0.1 V. Fix: the column clamp acts through CRST
  as well as CSEL (Mfr beside Men), so COL sits near 0.5 V while the holds fall. stress_device
  0.081 V at ff_hot and 0.091 V at ss_cold with 3.6 V, COL's lowest -0.05 V (stress bench,
  2026-12-24).
- **A higher clamp level bent the span bottom.** inl bench, clamp divider at 10/28 of VDD in
  place of VDD/3, to lift the clamp's own floor (0.102 V at ss_cold) further from 0.1 V: inl went
  from 0.197 to 0.357 % at ss_hot, over the 0.3 % stretch row, and from 0.188 to 0.244 % at
  ss_cold. Cause: Mcl hands over slowly below threshold and already pulls on COL at the span's
  bottom. The divider stays at VDD/3.
- **The whole-channel run stalled in the supply ramp** (typ at tt, design review H3). A copy
  stopped at 200 ns did not finish in 5 minutes. The steps fell to about 3e-17 s at 15.094 ns,
  and ngspice named pixel 14's photodiode (d.xch.xcol.xpix14.x6.d1#internal) as the trouble
  node. Cause: in ngspice the kit's dantenna adds its soft-breakdown current only beyond
  -3 n Vt of reverse bias, so at 27 C its current steps from 1.1 fA to 37 pA where PD crosses
  78 mV (66 mV at -20 C, 93 mV at 85 C). Started at 0 V, each photodiode is lifted slowly through
  that point by its clamp while the supplies ramp. Pixels 9 and 14, whose bench light cancels,
  sat on the step. A single extracted pixel on the same waveforms stalled in the same way, and
  the same pixel with the diode's breakdown removed did not. Which cells were extracted only
  changed the step size at the crossing, so the stall came and went with them. Fix: the channel
  benches start the photodiodes at VAB (.ic in benches/channel_fixture.spice), and the flushed
  reset overwrites that start. After the reset no photodiode goes below 0.43 V at tt. typ then
  finished at every corner in 11-14 minutes, two runs at a time; the time left over the earlier
  9 minutes is the drawn driver's 23 devices against the first cut's 12.

- **The first stress post ran out of memory.** stress bench, ff_hot: the raw file holds every
  node of the channel with the PSP models' inner nodes, 3170 traces and 171 MB, and spicelib
  loads all of them. Fix: lavra.raw.read_columns maps the binary file and copies only the
  circuit's nodes.
- **pd_min read the power-up.** span bench, tt: the over-lit PD sat at -0.59 V while the
  supplies ramped, before any driver was up. The minimum is now taken from the first frame on;
  the power-up itself is the datasheet's supply-order section (F12).

## Column clamp layout

- **The divider extracted no resistors.** LVS found no rhigh in the layout, and DRC flagged
  Rhi.a, Rhi.d, Rhi.f and Sal.e at one end of each snake. Cause: Magic's rhigh snake generator
  leaves 0.13 um bare between the second end's contact head and the body, which opens the
  resistor and lets SalBlock grow onto the contacts. Fix: the script fills the gap with poly and
  flattens both snakes, so SalBlock stops at that poly.
- **nSD and EXTBlock.** Magic writes neither layer for rhigh. A single marker rectangle over both
  snakes failed Rhi.b, because the pSD that Magic writes is notched between the contact heads.
  Fix: the script writes a small GDS of marker shapes that follow pSD (the body and the three head
  regions) and reads it with `gds readonly true`.
- **Short segments.** With the generator's l = 10 the segments extracted as 8.4-8.5 um, about
  13 % less resistance than the sheet, which LVS still passed within its tolerance. The
  generator's l counts the bend and its clearance. Fix: l = 11.6, which extracts as 10.0-10.1 um.

## Read noise (dr_stretch, 70 dB)

The stretch row asks 70 dB at every corner, so the read chain must stay under about 121 uV at
hold next to the hold's 144 uV of kT/C (ff_hot_lv). Three redesigns were run on the schematic,
model bench at ff_hot_lv (`signoff sim ... model --schematic`, 2026-12-24; 66.66 dB and a 237 uV
read chain on the schematic as drawn). None was drawn, so the design stays at 67.00 dB extracted.

- **An RC filter on the sink's gate and half the buffer's bandwidth.** rhigh 500 k and 2 pF of MIM
  between NBIAS and Mcol's gate, and Cc from 1.94 to 3.9 pF: 67.75 dB (read chain 197 uV), settle
  132 ns at ss_hot. Cause of the small gain: the filter's own kT/C (66 uV at hold) replaced most of
  Mb's noise, and the first read after power-up waited for the filter's 1 us time constant.
- **A 10 um2 follower at 10 uA, the filter at 8 pF, the buffer's input stage doubled at the same
  bandwidth** (tail 130 uA, pair 60/0.5, loads 24/1, Cc 3.9 pF): 69.11 dB (read chain 154 uV:
  follower 61, sink 63, buffer 114, select 54), settle 93 ns at ss_hot, pm 70.8 deg.
- **The same with the select's NMOS doubled and the input stage three times** (tail 195 uA, Cc
  5.8 pF): 69.56 dB (read chain 138 uV, buffer 101), settle 113 ns at ss_hot.

Cause: the buffer's input stage integrates to about gamma n kT/Cc whatever its gm, and its output
stage into the specified 5 pF leaves about 45-50 uV at hold, so the buffer alone stays near
100 uV unless Cc grows past 10 pF with a 400 uA tail, which the settle aim (120 ns) and the
power do not leave. kT/C of the hold takes 57 % of the noise power that 70 dB allows. Growing the
hold and the photodiode capacitance together (share ratio kept for the span at the clamp) by
1.5 times lowers kT/C to about 119 uV, which would let the third design reach 70 dB, at a pixel
of about 24 x 40 um. A burst read reaches 70 dB today: the mean of eight samples 80 ns apart
gives 70.3 dB at ff_hot_lv (model bench), because it averages the white part of the read chain.

## Ramp (column ADC)

- **The 10-bit ramp's first codes were 33 codes off** (codes of 171 uV) with the count starting at
  the release (adc_ramp, tt). Cause: the Miller integrator lags its line by slope/(2 pi UGF),
  which takes a few time constants to build after the release. Fix: the count starts 150 ns after
  the release, and the step grew to 104 mV so that at least 65 mV is left when the count starts.
- **The 10-bit ramp bowed by about one code** over its window. When FAST came on, Mfk's drains
  left triode and kicked the mirror gate by several mV through their gate-drain capacitance, and
  the gate recovered with Cf/gm, about 7 us. Fix: Mdump keeps Mfk saturated into VDD in 12-bit
  mode; the slope error fell to 0.1 code.
- **The start level took 440-540 ns to settle.** rhi, with 20 pF to VSS behind 17 kOhm, was kicked
  through the pair's gate capacitance in the reset and recovered slowly. Fix: Chi across Rstep,
  the reference current raised to 20 uA and Clo 5 pF; start settling is at most 330 ns.
- **The step settling figure hid a tail.** Measured against the level at the release, ff_hot read
  267 ns; holding the step longer showed 310 ns, over 300 ns, from ringing at 66 deg of phase
  margin. Fix: Cc 1.3 to 1.0 pF and Rz 13 to 18.5 kOhm, 67-83 deg, at most 228 ns; the bench now
  holds each level longer than a conversion does.

## Comparator (column ADC)

- **Delay spread of 1.87 ns at ss_hot** (development copy of adc_comparator). Cause: AZ closed
  together with S_in and the ramp reset, x started about 30 mV off the trip point, and the AZ
  loop (4 pF over gm, about 73 ns at ss_hot) left a residue that depended on the previous row.
  Fix: AZ closes once COL has settled on the reference, and the bench primes with one conversion
  first; 0.44 ns now, 0.98 ns with AZ closing with S_in.
- **Half a nanosecond of delay scatter** at reltol 1e-4. Cause: x resolved only to about 60 uV,
  which is 3 ns of ramp at x. Fix: reltol 1e-6 in the bench; the spread at tt went from 0.5 to
  0.05 ns.
- **OUT high during AZ.** Cause: stage two sat at its own balance while AZ held o1 there. Fix: M2
  a fifth over its ratio.
- **Noise of 37-46 uV at COL at 85 C.** Cause: o1's band was set by parasitics alone. Fix: Co1 of
  0.12 pF, 34 uV at worst. A 0.26 pF Co1 reached 24-29 uV but moved the 10-bit dark code's delay
  by 1.1 ns at ss_hot.
- **C1's plate at -0.19 V.** Cause: the ramp reset while S_in was open. Fix: S_in closes first.
- **ss_cold stopped ('timestep too small')** as S_in opened with 1 ns edges. Fix: 5 ns edges on
  CONV and AZ, as their level shifters will give.
- **Raw delay spread of 2-11 ns under mismatch.** Cause: the gain from C1 against C2 (sigma
  0.049 %), not the comparator. Fix: the post prints gain_error_pct and delay_bend_ns apart.
- **A narrower S_in (1/0.45)** halved its kick on COL but raised the ss_hot spread to 0.95 and
  1.08 ns; it stays 2/0.45.

## Reference row and ADC logic (column ADC)

- **The reference row read 31 mV below the dark pixel** (adc_refrow, tt, first sheet: -25.7 mV
  with the drawn pixel, -31.3 mV with both as schematics). Cause: five front ends on one
  follower. A read lifts a hold through its follower's gate as COL rises from 0 V, 49 mV on a
  pixel's 255 fF but only 10 mV on the reference's 1263 fF. Fix: four more followers on the
  joined hold with their selects held off. The margin is -2.7 to -3.6 mV with both as
  schematics and +1.5 to +3.9 mV with the drawn pixel, every corner at 3.0 and 3.6 V.
- **A conversion without a capture broke the next one** (adc-check, first version: 6 failures).
  Cause: each column's capture flag was compared with a round bit shared by all columns and
  toggled at every start; after a conversion that captured nothing the flag already matched the
  next round. Fix: each column stores its own flag at the start and captures while the flag
  still equals it.
- **Icarus 13 gives 1 for $isunknown of any concatenation**, even with every bit known. The
  testbench tests each signal alone.

## Offset frame

- **The offset frame does not remove a lit pixel's offset.** offset_frame bench, tt, 20 mismatch
  samples (make mc's command with its own folder, 2026-12-24): a dark read minus its offset read
  is 0.042 mV sigma over 20 x 16 pixels, against 12.3 mV raw, but in-span pixels keep only
  0.65-0.75 of the offset-frame offset, and 5.2 mV sigma at OUT remains after subtraction; the
  sixteen-pixel INL against light goes from 3.66 % to 2.49 % (mean), not to the nominal 2.23 %.
  Cause: in the offset and dark frames the sample switch ends in subthreshold with PD 18-62 mV
  above hold, and that gap follows each pixel's mismatch, while lit pixels finish the sharing to
  within 3 mV (a rerun of sample 1 with PD and hold saved). Not mended; no limit covers the
  light-to-hold transfer, and the datasheet's offset section says so. A lower VRST or a boosted
  SMP gate, so that the dark transfer completes too, are the likely cures.
- **A 100 ns step ceiling stopped the offset_frame bench** with KLU ('timestep too small' on the
  column select driver's outb_gate at 11.6 us, a copy of sample 1). The bench keeps the default
  solver and 20 ns; 7 min at tt on one core.

## Transfer bench (column ADC)

- **The first conversion from the operating point kicked the ramp 0.43 V** (adc_transfer, first
  version, tt: RAMP 0.78 to 0.35 V as AZ closed, offset 777 codes against 600 once primed; INL
  unaffected). Cause: C1 held COL's 0 V from the operating point, so selecting the reference
  lifted every x about 0.6 V above its trip point; closing AZ pulled sixteen x nodes back through
  C2, and with M1 holding x each C2 loads RAMP with its whole 2 pF, about 35 pF against the ramp's
  20 pF. Fix in the bench: a priming 10-bit conversion. Open: the sequencer needs a dummy
  conversion after power-up, or the ramp an output stage for the AZ load.
- **COL seemed to drift by about a code before each flip.** Cause: the preamplifier pulls COL by
  about 0.2 mV through C1 as it nears its trip point, the same in every column. Fix: the post
  judges settling over the count's first microsecond and prints the rest as kickback.
- **6.5 minutes at ss_cold** with the default solver, two thirds of it in matrix factorisation.
  Fix: KLU in this bench, 2.1 minutes with the same codes.
