# lavra-scan: the project's review table

Findings R1-R11 are those of the design review of the plan (lavra-scan: design review of the plan);
S1-S2 are the cases of the second review of the plan (issue 4), entered here in the project's own
words. Each row names the test or run that catches the finding and its state: **caught** (a test
or row fails when the finding comes back), **open** (not caught yet, with the reason), or **later
issue** (the part is not built yet; it stands in signoff/pending). Figures name their run (see
README, results).

| # | Finding, in short | Test or run that catches it | State |
|---|---|---|---|
| R1 | First sample of a photodiode that was never reset | rtl testbench check "DRST before the first SMP after rst_n"; planted fault tests/faults/seq_no_flush.patch fails row rtl; typ bench: holds checked against their photocurrents (row typ_holds), flush in every PWL bench (benches/frames.spice) | caught |
| R2 | Output vector one bit too wide, bits shifted | rtl testbench checks widths (in 8, out 22) and bit order for a frame and a read of row 5, and that all 16 addresses decode to their row; planted fault tests/faults/seq_swap_bits.patch fails row rtl; typ: every read must return its own row (row typ_reads) | caught |
| R3 | Over-lit PD drains hold through the sample transistor | droop bench: PD lit at 10 x the span-bottom photocurrent for 100 us, prints pd_min_v (the clamp); typ and settle read an over-lit pixel | caught by the droop row; the planted fault (sample transistor at L = 0.45 um) is a later issue |
| R4 | Hold-leakage budget at the limit at ff_hot | droop row at ss_hot and ff_hot (worst 1.58 mV at ff_hot, limit 2 mV); the one-device .op of the hold devices at ff, 85 C (about 15 fA) was run while designing and is not a committed test | caught by the droop row; one-device check open (not committed) |
| R5 | INL through 16 pixels counts follower mismatch | inl bench on one pixel path, hold forced below that pixel's own dark level; pixel offset printed apart (offset_v); pytest: a line plus per-pixel offsets gives per-pixel INL 0; inl_mc over 20 mismatch samples | caught |
| R6 | Level shifter may not flip at VDDD 1.08 V, ss, -20 C | lvlsh bench at every corner, input from a bridge at the corner's VDDD (row lvlsh, worst 4.64 ns at ss_hot) | caught |
| R7 | Settle bench measured only in-span steps | settle bench: first read, dark to saturated, saturated to dark, two in-span steps, a read after 100 us idle, at every corner and over mismatch | caught on the schematic; with the extracted core, later issue |
| R8 | Read-disturbance budget larger than the spread limit | spread bench at every corner, ten reads after an over-lit pixel (worst 0.059 mV); the model's 10-read noise range | caught by the spread row; the model's noise range is a later issue |
| R9 | Phase margin relied on pole-zero cancellation | pm bench at span top, middle and bottom COL levels at every corner (worst 69.1 deg, ff_hot) | caught on the schematic; the planted fault "Rz shorted" does not fail pm on the schematic (63.4 deg at ff_hot, 67.4 at ss_hot: the second pole lies far enough out), so it is open until the extracted core (later issue) |
| R10 | CI time had no budget | per-bench wall time from `signoff sim` in the issue's closing note; only typ runs d_cosim; INL by a stepped transient, settle and spread PWL-driven | caught (figures in the closing note) |
| R11 | Noise figures may be wrong in sign or weighting | the model bench (per-device contributions, fail on negative or nan; kT/C weighted by the charge-sharing ratios) | later issue (model not built) |
| S1 | The host cannot tell when a delayed read is on OUT; a second request may be lost | sequencer with ready and valid (out[20], out[21]) and one pending slot; rtl testbench: a read asked during a frame waits and returns its own row with valid, the review's case (frame at 0 ns, row 5 at 60 ns, row 2 at 420 ns) is served in turn or visibly refused, never lost; typ asks row 5 during the sampling frame and row 2 during row 5's read, and samples OUT while valid is high | caught |
| S2 | The 0.6 V hold span was checked only at typical | settle bench prints hold_span_v (dark to over-lit after a real frame) at every corner, row span (min 0.6 V, worst 0.965 V at ss_cold); the inl bench prints no inl_pct when the span is below 0.6 V; the model's dr must do the same | caught for inl and span; for dr a later issue (model not built) |
