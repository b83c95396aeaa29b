Design review of lavra-scan
===========================

The plan was reviewed before any circuit existed (findings R1-R11), its host interface and span
again before the first cut landed (S1-S2), the first cut itself (F1-F12), the signed-off
channel (F13-F17), the revised plan (G1-G3) and the drawn pixel (H1-H5). Every finding
stands below with the case that showed it, how severe it is, what was done, and the test or run
that covers it now. A test named "fails on the fault" means a planted patch under tests/faults/
that signoff applies to a copy, and that row fails there. Figures name their run; "CI run" is
the clean-clone ``make test`` run that the README's results table comes from.

Severity: **high** breaks a binding row or the function, **medium** hides a miss or costs margin,
**low** is a house rule or a document.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The first SMP after reset shares a photodiode that was never reset, so every pixel lands
       at one level whatever the light.
     - high
     - The sequencer flushes DRST and CRST (with VRST at VAB for the first 160 ns) on leaving
       reset; every bench runs a priming frame before the sampling frame.
     - rtl testbench check ``r1_drst_before_first_smp_after_reset``, row logic_bench; fails on
       the fault seq_no_flush (16 failed checks, ``make rtl-check`` on a patched copy,
       2026-12-23); typ checks each hold
       against its photocurrent (row typ_holds).
   * - R2
     - Output vector one bit too wide: CSEL falls to bit 19 and reads select row k-1.
     - high
     - One bit map, written in the RTL and again in the testbench: out[22:0] with 20 ready,
       21 valid, 22 flush.
     - rtl testbench widths and exact words; fails on the fault seq_swap_bits (538 failed
       checks, ``make rtl-check`` on a patched copy, 2026-12-23); typ: every read returns its own row (rows function_typ, function).
   * - R3
     - An over-lit photodiode drains hold through the sample transistor.
     - high
     - Anti-blooming clamp (DRST off level VAB = 1.2 V), sample transistor 0.3/2 um.
     - droop bench, pixel A: over-lit PD for 100 us, pd_min_v the clamp (0.516 V at ff_hot;
       droop, 2026-12-23).
       The planted fault "sample transistor at L = 0.45 um" is not kept: in this kit's
       sg13_hv_nmos it leaks no more at Vgs = 0 than at 2 um (droop 0.003 mV and leak 23.9 fA
       at ff_hot either way; droop and leak benches on a copy, 2026-12-23), so no row fails.
   * - R4
     - Hold leakage budget at the limit at ff_hot (5 pA over 100 us on 225 fF is 2.2 mV).
     - medium
     - Budget 2 pA; minimum-width reset and sample devices.
     - leak bench, one operating point of the hold node's own devices at the 85 C corners
       (row leak, at most 2 pA; 23.9 fA at ff_hot, CI run); droop row.
   * - R5
     - INL through 16 pixels counts the followers' mismatch as nonlinearity.
     - high
     - INL on one pixel path, hold forced below that pixel's own dark level; offsets apart.
     - inl bench (rows inl, inl_mc); pytest known answer: a line plus per-pixel offsets gives
       per-pixel INL 0.
   * - R6
     - The level shifter may not flip at VDDD 1.08 V, ss, -20 C.
     - high
     - lv input inverter on VDDD, pull-downs sized at ss_cold against current-limited PMOS.
     - lvlsh bench at every corner from a bridge at the corner's VDDD (row lvlsh); sf and fs at
       -20 C, 3.0 V in doc/corners.md.
   * - R7
     - The settle bench measured only in-span steps.
     - high
     - Column sink and slew sized for dark to clamped saturated; over-range reads kept in the
       bench.
     - settle bench: first read, dark to saturated and back, in-span steps, a read after 100 us
       idle, at every corner, on the extracted core, and over mismatch (rows settle,
       settle_mc).
   * - R8
     - Read disturbance budget larger than the spread limit.
     - medium
     - At most 0.1 fC between reads; deterministic spread at most 0.5 mV.
     - spread bench at every corner after an over-lit read (row read_spread). The model's
       10-read noise range comes with the model.
   * - R9
     - Phase margin relied on pole-zero cancellation that holds only at tt.
     - medium
     - p2 at least 3 GBW at the slow corners, Rz about 1.5/gm6 (left half-plane zero).
     - pm bench at the span's top, middle and bottom COL levels, every corner, extracted core
       (rows pm, pm_core). Rz shorted on the extracted core still gives 62.5 deg at ff_hot and
       ff_hot_lv (65.2 at tt; a copy with Rz shorted in sheet and layout, 2026-12-23), so no
       row fails and it is not kept as a fault; Rz is worth about 6 deg at the fast corners.
   * - R10
     - CI time had no budget.
     - medium
     - Only typ runs d_cosim; INL by a stepped transient; settle and spread PWL-driven.
     - Per-bench wall time in the README, from the CI run.
   * - R11
     - Noise contributions may come out negative or nan, and kT/C may be added unweighted.
     - medium
     - The model prints each device's contribution and fails on a negative or nan; kT/C
       weighted by the charge-sharing ratios.
     - pytest (tests/test_model.py): an RC alone integrates to kT/C within 1 %, and a negative,
       nan, garbled or cut-off .noise output fails. model bench, every corner of the CI run of
       094b272: no negative or nan density, the devices add up to ngspice's total, and rppd
       makes noise (Rz 30.7 uV at OUT at tt). The three kT/C terms are weighted by alpha =
       C_pd / (C_pd + C_hold), 0.42-0.47 over the corners.
   * - S1
     - The host cannot tell when a delayed read is on OUT, and a second request may be lost.
     - high
     - ready and valid, one pending slot.
     - rtl testbench (the review's case: frame at 0 ns, row 5 at 60 ns, row 2 at 420 ns);
       typ asks row 5 during the sampling frame and row 2 during row 5's read.
   * - S2
     - The 0.6 V hold span was checked only at typical.
     - medium
     - The span is printed at every corner; inl prints nothing where the span is short.
     - settle bench, row span at every corner (0.910 V at ss_cold, 2026-12-23); the model bench
       prints no dr_db where its own frame gives a span below 0.6 V (0.910 V at ss_cold in the CI
       run of 094b272).
   * - F1
     - Droop bench missed the span bottom: 0.69 V below dark at ff_hot gave 2.004 mV, the
       follower's floating source relaxing through its gate-source capacitance.
     - high
     - Row select moved to the follower's drain, so the follower's source is the driven COL.
     - droop bench: bottom pixels at least 0.6 V below that corner's dark level (checked in
       the deck), the follower left by a frame and by a read; 0.004 mV at ff_hot (droop,
       2026-12-23).
   * - F2
     - The worst read is an over-range one, out of the buffer's linear range (OUT at 35 mV at
       ss_hot).
     - medium
     - Kept in the settle bench, as asked. With the 5 uA column sink it is still the worst read
       (116 ns at ss_hot on the schematic, settle, 2026-12-23; 65.6 ns there with the extracted
       core, CI run).
     - settle on the extracted core at every corner and over mismatch.
   * - F3
     - Power left out the column sink's current.
     - low
     - The read pixel hangs on the core's supply in the power bench, so I_col is counted.
     - power bench, row power.
   * - F4
     - Five sheets were written by a script.
     - low
     - xschem/gen removed; the sheets are the source.
     - Review of the tree.
   * - F5
     - The review table was not where the specification keeps it.
     - low
     - docs/ moved to doc/; this table.
     - Review of the tree.
   * - F6
     - Stale VAB of 0.85 V in the lvlsh bench and the channel's head.
     - low
     - Both take VAB from the shared conditions (1.2 V).
     - lvlsh bench prints vlo_out_v = 1.2.
   * - F7
     - No circuit or layout fault.
     - medium
     - A circuit fault (Miller capacitor at a quarter of its area, in the sheet and the layout)
       and a layout fault in layout/core.tcl.
     - signoff faults: core_cc_quarter (Cc 18 x 18 um in sheet and layout) gives pm 29.4 deg
       at ff_hot on the extracted core (pm bench on a patched copy, 2026-12-23) and fails pm
       and pm_core; core_pair_swapped (the input
       pair's gate contacts swapped in layout/core.tcl) fails lvs of signoff/core.toml.
   * - F8
     - The whole channel with its logic ran at tt only.
     - medium
     - typ runs at every corner.
     - Row function at every corner (0 wrong reads at all five, CI run).
   * - F9
     - File heads summarise ports, steps and tests.
     - low
     - Every file opens with one short line, the sequencer with four sentences. Bench methods
       are in doc/benches.md and the cells' sizing reasons in doc/cells.md. Edge finding moved
       into lavra/measure.py with known-answer tests.
     - Review of the tree. The style pass changed no netlist (identical files) and no figure
       (nine benches at tt and typ, identical logs before and after).
   * - F10
     - The soft reset carried the last frame into the next: 93 mV of lag, and the dark level
       climbing 66 mV over 30 frames.
     - high
     - Flushed reset: VRST is pulled to VAB at the start of every reset by a 21st level
       shifter under the sequencer's flush bit, so every soft reset starts from VAB.
     - lag bench at every corner (rows lag and drift, at most 1 mV; with the flush held off
       it reads 50 mV of lag and 66.8 mV of drift at tt, lag bench on a copy, 2026-12-23); typ changes the light of rows 0, 3,
       9 and 14 between the priming and the sampling frame.
   * - F11
     - At ff, 85 C, 3.0 V the over-range read took 145.7 ns (168 ns in one mismatch sample), OUT
       on the buffer's floor.
     - high
     - Column sink at 5 uA: the follower's Vgs is ~0.1 V lower and the read leaves the floor
       (69 ns at ff_hot_lv on the schematic, settle, 2026-12-23; 58.5 ns with the extracted
       core, CI run).
     - settle at the locked corner ff_hot_lv; 20 mismatch samples there in doc/corners.md.
   * - F12
     - Drivers glitch at power-up when VDD comes before VDDD.
     - low
     - Harmless to data (the flush follows rst_n); the supply order goes in the datasheet.
     - doc/datasheet.md, "Power-up and supply order": VDDD before or with VDD, rst_n low until
       both are up, with the figures of this finding.
   * - F13
     - The span row overstated the pixel's span: the PD reaches its clamp 0.655 V below dark at
       ss_cold, and the 0.910 V printed came from the over-lit pixel draining hold through the
       open SMP.
     - high
     - The photodiode is drawn in the cell as the kit's dantenna at 342 um2, so C_pd and the
       share ratio rise; i_bot 75 nA. Hold sits 0.712 V below dark at the clamp at ss_cold
       (schematic pixel, span bench, 2026-12-23) and 0.713 V at ss_hot with the extracted pixel.
     - span bench at every corner: a light ladder through a flushed frame, the knee of hold
       against light (lavra.measure.clamp_knee, known-answer tests); row span, at least 0.7 V,
       with the margin over 0.6 V printed.
   * - F14
     - The clamp held only to a few microamps: PD -0.03 V at 19 uA at ss_hot.
     - high
     - Mrst_pd 1/0.6 (was 0.6/0.6). At 20 uA the PD stays at 0.049 V or above and hold at
       0.064 V or above at every corner (span bench, 2026-12-23). The pixel survives 20 uA of
       photocurrent with no junction forward-biased.
     - span bench's over-light pixel, row overlight (at least -0.1 V); the spread bench reads
       that pixel and then a dark one, row overlight_read (at most 150 ns; 76.1 ns at ss_hot).
   * - F15
     - The read chain's noise is 54 % over its plan budget; dr has 0.83 dB of margin.
     - medium
     - The model bench now names every source by its schematic device, thermal and flicker apart,
       with the plan's groups (Read noise by device in the datasheet): at ff_hot_lv the follower
       gives 110 uV at hold, the sink with its bias diode 125, the buffer 143 and the select
       48 uV (model bench, 2026-12-24). Three redesigns were run on the schematic (doc/failures.md,
       Read noise): an NBIAS filter with a halved bandwidth gave 67.75 dB with settle at 132 ns;
       a 10 um2 follower at 10 uA, a filtered sink and a doubled buffer input stage gave
       69.11 dB; a wider select and a larger Cc on top gave 69.56 dB with settle at 113 ns. None
       reaches 70 dB inside the settle and power limits, so none is drawn; dr stays 67.00 dB.
     - model bench, rows dr and dr_stretch (missed, printed); the noise table and groups in its
       log.
   * - F16
     - The level shifters' latch nodes leave the rails on every edge: down to -0.53 V, and 4.13 V
       across a device at ss with VDD 3.6 V.
     - high
     - The driver is mended and drawn (layout/lvlsh.tcl): cross-coupled NANDs make the latch's
       pull-downs make before they break, a long NMOS slows their release, and small inverters
       isolate the latch from the output devices. Extracted alone it keeps every node within
       0.107 V of its rails and 3.69 V across a device at ss, -20 C, 3.6 V (lvlsh bench). In the
       channel the drivers are no longer the worst nodes. COL's coupling to VRST and SMP's to
       DRST, which had set the figure at 0.313-0.351 V, are removed in the column's layout. CRST's
       flush then still pulled every hold down at once and COL with them (-0.134 V at ff_hot,
       3.73 V across an off Msel); the column clamp now holds COL through CRST as well, and the
       stress bench gives 0.081 V over VDD at ff_hot and 0.091 V at ss_cold with 3.6 V
       (2026-12-24): stress_rail and stress_device met.
     - signoff/lvlsh.toml (rows lvlsh_delay and lvlsh_excursion, extracted cell); stress bench
       at ff_hot and at ss_cold with vdd 3.6 V, rows stress_rail and stress_device.
   * - F17
     - The supply reaches 3.6 V while the kit gives the thick-oxide devices 3.3 V of gate-source
       at most.
     - medium
     - No limit changes. doc/cells.md names the driver's devices that see more than 3.3 V at
       3.6 V and why a cheap cure does not exist. The stress bench lists every device terminal
       above 3.3 V (274 at ss_cold and at ff_hot with vdd 3.6 V), named by cell and schematic
       device, and the datasheet's section "Gate voltage above 3.3 V at VDD 3.6 V" carries the
       list from the CI run of 93981f7.
     - stress bench log, vgs_over_3v3; the datasheet's list.
   * - G1
     - The noise split left out devices that already use the room it leaves.
     - medium
     - Every device is counted in a group (follower, sink with its bias diode, buffer, select) or
       in the remainder, and the groups must add up to the .noise total within 1 %, or the bench
       stops. The extracted netlist's devices are matched to the schematic's by their nets and
       sizes (fingers summed, layout dummies named as such), and an unmatched one stops it
       (lavra.netlist.match_devices, with tests).
     - model bench at every corner; tests/test_netlist.py and tests/test_model.py.
   * - G2
     - An offset frame of CRST alone does not remove a signal frame's dark offset.
     - medium
     - The sequencer's offset frame is DRST with its flush, 40 ns, then CRST, SMP and DRST as in
       any frame. It integrates for the 480 ns from DRST's end to SMP's end, so it gives the dark
       offset only when taken in the dark. typ runs one in the dark at every corner: its holds
       lie within 1 mV of the dark row's hold. The offset_frame bench under make mc (20 samples at tt):
       a dark read minus its offset read is 0.042 mV sigma over 20 x 16 pixels (12.3 mV raw);
       the sixteen-pixel INL against light is 3.66 % before and 2.49 % after subtraction (mean),
       because in-span pixels keep only 65-75 % of their dark offset (doc/failures.md, Offset
       frame).
     - Icarus bench (offset-frame timing and interlocks); typ (offset_hold_spread_mv,
       offset_dark_shift_mv, hold_errors); make mc, bench offset_frame.
   * - G3
     - Growing the follower changes the hold capacitance and the full well.
     - medium
     - The follower is not grown: the redesigns that grew it to 10 um2 (schematic runs) moved
       c_hold from 230 to 240 fF and are not drawn. The hold capacitance of the drawn pixel is
       split in doc/cells.md (MIM 252 fF typical, follower gate about 9 fF, junctions 0.24 fF,
       wiring 7 fF), from its extraction.
     - model bench (c_hold_ff); the drawn pixel's extraction.
   * - H1
     - Every photodiode couples onto hold in the drawn pixel (0.21 fF own, 0.195 fF from the pixel
       above); droop_pixel 1.56 mV at ff_hot, about 3 mV under a lit neighbour.
     - high
     - The capacitor's top plate keeps one via under a minimum tab midway between the diodes, the
       bottom plate on VSS shields the rest, SMP's Metal1 screens Msmp, the pitch grew to
       34.6 um. Hold couples 0.015 fF to all diodes together (column extraction). The column is
       drawn as one cell of sixteen pixels (layout/column.tcl) and the channel runs on it
       extracted whole. droop_pixel 0.068 mV, droop_column 0.108 mV at ff_hot.
     - signoff/pixel.toml (droop_pixel), signoff/column.toml (droop_column, at most 0.2 mV at
       the three 85 C corners, a span-bottom pixel under two lit neighbours); every channel row
       on the extracted column.
   * - H2
     - An over-lit read lands on the buffer's floor and settles in 137.6 ns at ss_hot.
     - high
     - A column clamp (xschem/colclamp.sch, drawn in layout/colclamp.tcl): a follower matched to
       the pixel's, gate at VDD/3, enabled by CSEL and by CRST. The read from dark to the over-lit
       pixel settles within the settle row at every corner with OUT of the over-lit read
       printed (settle bench); the clamp's own configuration judges the floor it holds
       (colclamp_floor, at least 0.1 V: 0.102 V at ss_cold). A higher clamp level bent the span
       bottom (inl 0.357 % at ss_hot) and was dropped.
     - settle bench at every corner (out_overlit_v printed, row settle), settle_mc, inl rows;
       signoff/colclamp.toml.
   * - H3
     - The whole-channel run stalls in the power-up at tt and ss_hot with drawn cells.
     - high
     - The kit's dantenna steps by its soft-breakdown current at -3 n Vt in ngspice, and the
       clamp lifted the photodiodes slowly through that point while the supplies ramped. The
       channel benches start the photodiodes at VAB, and the flushed reset overwrites that
       start. typ finishes in 11-14 minutes at every corner (doc/failures.md).
     - typ at every corner, rows function_typ, function, typ_span, typ_holds; CI wall time in
       the README.
   * - H4
     - The hold-capacitor fault patched only the sheet, which the run never simulates.
     - medium
     - The patch sizes the capacitor in the sheet and in layout/pixel.tcl, its build redraws
       the pixel and the column, and it is aimed at the new ktc row (the plan's kT/C budget,
       148 uV). Model bench at ff_hot_lv: 145.5 uV unpatched, 202.7 uV patched, with c_hold
       233.5 and 120.4 fF.
     - fault pixel_hold_half, row ktc.
   * - H5
     - A pending figure was stale.
     - low
     - Every pending row now carries the figure of the run named in it.
     - signoff/pending.
   * - D1
     - Documents said the clamp keeps over-lit reads off the buffer's floor, an offset frame
       integrates nothing, and a read asked with a frame follows it.
     - low
     - Each statement corrected where it stands.
     - None: text only.
