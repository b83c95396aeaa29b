# Benches

Every bench is one ngspice deck in benches/ and prints its figures as `name = number`, in the unit
of the row that judges it. A deck either measures in its own control block or writes a raw file
that its post script reads (`python3 -m lavra.post BENCH`, lavra/post.py, with the measures in
lavra/measure.py). A post script that cannot read or measure something prints no figure and exits
non-zero. `signoff sim signoff/lavra-scan.toml BENCH --corner tt` runs one bench at one corner.

## What the benches share

The supply, VDDD and temperature come from the corner. Everything else is set once in
benches/conditions.spice.

| Parameter | Value | Meaning |
|---|---|---|
| t_int | 4 us | integration time of the benches' frames |
| i_bot | 62 nA | span-bottom photocurrent |
| i_over | 10 x i_bot | over-lit photocurrent (design review R3) |
| vab | 1.2 V | VAB, DRST's off level (the anti-blooming clamp) and VRST's flush level |
| vidle | 1.0 V | column side of the 15 idle column selects |
| ibias | 10 uA | the core's bias current, a source from VDD into IBIAS |
| t_f1 | 440 ns | start of the priming frame, 40 ns after the 400 ns reset flush |
| t_f2 | t_f1 + 880 ns + t_int | start of the sampling frame |
| t_frame_end | t_f2 + 880 ns | end of the sampling frame's DRST, after which reads start |

Over t_int, i_bot moves hold about 0.6 V below its dark level at tt. We sized it from a PD swing of
~1.36 V on ~200 fF and a charge-sharing ratio of ~0.44 (lavra-scan: architecture, operating point).
VAB is 1.2 V and not the plan's 0.85 V. At 0.85 V an over-lit pixel read 0.13 V on COL at tt, below
the buffer's output range, and its read took 161 ns (Design failures, Channel). At 1.2 V the span
stays at least 0.6 V at ss_cold, and the settle bench prints the span at every corner.

A frame is CRST for 200 ns, a 40 ns gap, SMP for 200 ns, a 40 ns gap and DRST for 400 ns, 880 ns in
all (lavra-scan: architecture, timing). The reset is flushed. VRST sits at VAB for the first 160 ns
of the 400 ns power-up flush, the first 80 ns of CRST and the first 160 ns of DRST, and at VDD
otherwise.

benches/photodiode.spice is the bench model of the pixel's n+/p-substrate photodiode, a junction
diode with a photocurrent `iph` from PD to VSS. CJO 285 fF with VJ 0.7 V and M 0.4 gives about 200
fF at 1 V reverse (architecture: C_pd = 200 fF at 1 V). IS is 1e-17 A, so an over-lit PD
forward-biases when nothing clamps it (about -0.55 V at 1 uA, 27 C). That way the anti-blooming
clamp is really tested.

The channel benches (typ, inl, settle, spread) include benches/channel_fixture.spice. It puts the
whole channel (spice/channel.spice) on its supplies and biases, loads OUT with 5 pF and hangs a
bench photodiode on each of the 16 PD nodes. IBIAS is the 10 uA source, and VAB and VIDLE are
voltage sources. The bench sets the photocurrents iph0 to iph15 and drives the logic inputs
(L_FLUSH, L_DRST, L_CRST, L_SMP, L_RSEL0 to L_RSEL15, L_CSEL) between 0 V and VDDD. inl, settle and
spread drive them from PWL sources, with benches/frames.spice for the frames, and typ from the
sequencer. The channel has no well-posed operating point (bistable level-shifter latches, floating
hold nodes), and one failed to converge at some corners (Design failures, Channel). So every
channel bench runs `tran ... uic` from all nodes at 0 V, ramps the supplies and biases in 20 ns,
and lets the reset flush (0 to 400 ns) bring PD and hold to their levels, as at power-up. A priming
frame at t_f1, t_int of integration and the sampling frame at t_f2 follow.

The pixel benches that run frames without the whole channel (lag, offset and the model's frame
deck) take the four frame drivers from benches/pixel_drivers.spice, each line loaded with 150 fF
for the other pixels' gates and its wire.

Every bench that includes the buffer loads OUT with 5 pF, and the core always gets its 10 uA IBIAS
from a current source. Decks with floating hold nodes run with gmin 1e-15 S and reltol 1e-5. The
default gmin of 1e-12 S sits across each junction of the hold node and drains it by several pA,
more than the kit's own leakage, and reltol 1e-4 mis-integrated the slow droop (Design failures,
Pixel and benches).

## typ

typ runs the whole channel at typical through the sequencer, as a host would use it. It feeds the
rows function_typ, function, typ_span and typ_holds. rtl/sequencer.sv runs in Icarus inside ngspice
(spice/sequencer.spice, through d_cosim) and drives the channel's logic inputs, so the deck needs
`make rtl` first.

benches/typ_host.spice is the host, written by `python3 -m lavra.host > benches/typ_host.spice`.
The post script takes its list of reads from the same module. The clock runs at 50 MHz with rising
edges at 10 ns + k x 20 ns, and rst_n rises at 40 ns. A request is a level that the host raises at
the falling edge before the rising edge meant to accept it and drops at the falling edge after it.
The sequencer accepts it at that rising edge when ready is high. The host asks a priming frame
(accepted at 510 ns, the first rising edge after the reset flush) and, after t_int, the sampling
frame (5150 ns). It asks row 5 during the sampling frame and row 2 while row 5 is read, so both
wait in the sequencer's pending slot (second review, case 1). A burst of three samples of row 5,
a window of all sixteen rows from row 9, an offset frame and a window of seven rows from row 9
follow, each asked one cycle after the one before it has left the slot, so the sequencer never
idles between them. The offset frame is asked during the first window and the last window during
the offset frame, so both interlocks run. The window reads every row and fits gain and offset
over every in-span level in 3.3 us, where sixteen single reads took 6.4 us, and it reads the dark
row 10 right after the over-lit row 9. The bench stops at 13.53 us, as before.

Row 9 is over-lit and the other 15 rows sit at in-span levels, about 43 mV of hold apart at tt. The
levels are dark (row 10), then 0.12 + 0.88 (j - 1) / 13 of i_bot for j = 1 to 14, placed so that
neighbouring levels sit on rows far apart. The first lit level is 0.12 i_bot because the pixel
compresses light near dark (the first ~0.07 i_bot moved hold 13 mV where ~45 mV is linear, typ at
tt, 2026-12-22, Design failures). Rows 3, 9, 10 and 14 see other light in the priming frame (row 10
over-lit, row 3 at i_bot, rows 9 and 14 dark) and change to their own light in the priming frame's
DRST. The sampling frame must forget the priming frame (review of the first cut, F10). The light
is off from the offset frame on, because the benches' photocurrents are about a thousand times a
real scene's, and the 480 ns from the offset frame's DRST to the end of its SMP would otherwise
integrate a tenth of the span.

The post script takes every hold 10 ns after the sampling frame and after the offset frame.
In-span holds must fall as the photocurrent rises, with neighbours at least 40 mV apart, and each
pair that does not counts in hold_errors, as does any offset-frame hold more than 20 mV from the
dark row's. This catches a sample of an un-reset photodiode, which lands at one level whatever the
light (design review R1). A read is OUT 30 ns after valid rises (each valid is 40 ns wide). We fit
gain and offset to the first read of each in-span row against its hold. A read is right when it
lies within 5 mV of gain x hold + offset of the row it asked for, and nearer to that row than to
any other; the reads after the offset frame are checked against the offset frame's holds. A
misplaced address bit reads the wrong row (design review R2). The over-lit row must read more than
20 mV x gain below the lowest in-span read. typ prints wrong_reads, hold_errors, hold_span_v (the
dark row's hold minus the over-lit row's), gain, every read (`read<n>_row<r>_v`) and every hold
(`hold<r>_v`, `offset_hold<r>_v`), and for the modes: burst_spacing_ns and burst_spread_mv (the
burst's samples), window_row_ns (valid to valid), window_settle_ns and window_settle_mv (each
window read from its row's edge to within 2 mV of its final value, and its distance from that
value at valid, worst of the window), dark_after_overlit_settle_ns and dark_after_overlit_mv,
window_vs_single_mv (a row read in the window against its single read), offset_hold_spread_mv and
offset_dark_shift_mv (the offset frame's holds against the dark row's).

## inl

inl measures the best-fit INL from the hold node to OUT over the 0.6 V span below the pixel's own
dark level (rows inl, inl_mc, inl_stretch). It follows one pixel path, so pixel-to-pixel offsets do
not count as nonlinearity (design review R5).

The channel runs the reset flush, the priming frame and the sampling frame with pixel 0 dark and
pixel 1 over-lit. Pixel 0's hold at t_frame_end is its dark level at this corner, the top of the
span. Dark minus pixel 1's hold is hold_span_v, the span the pixel can give at this corner.

Bench elements then force pixel 0's hold node. A buffer copies hold onto a 1 pF capacitor until
t_frame_end, when its switch opens and the capacitor keeps the dark level. From 40 ns later a 1 Ohm
switch joins hold to that level less a staircase, and row 0 turns on, followed 100 ns later by the
column select (the sequencer's order). The forced hold stays at the dark level for 400 ns while the
read settles. Then come 25 levels of 200 ns, 25 mV apart, from the dark level down to 0.6 V below
it. A step settles to far below 0.1 mV in 200 ns, so the sweep is quasi-static. We tried a .dc
sweep of the whole channel first, but it took minutes a corner and stopped short of 25 points in
mismatch samples (Design failures, Channel).

The deck passes hold_span_v and the staircase's timing to the post script in two small files. The
post script takes the forced level, COL and OUT 5 ns before the end of each level, fits a
least-squares line to OUT against hold, and gives the largest residual in % of the line's span as
inl_pct. inl prints dark_v and hold_span_v from the deck, then the headroom chain at the span's top
and bottom (hold_top_v, col_top_v, out_top_v, hold_bottom_v, col_bottom_v, out_bottom_v, as in the
architecture's operating point and headroom), gain, offset_v and inl_pct. offset_v is OUT minus
hold at the dark level, this path's offset, printed apart and gating nothing. No inl_pct is printed
when hold_span_v is below 0.6 V, because the row must be judged over a span the pixel can give at
that corner. The post script also fails when the forced levels cover less than 0.574 V.

## settle

settle measures read settling, from the column-select edge to within 2 mV of the final value, into
5 pF (rows settle and settle_mc, and the span row through hold_span_v, design review R7).

The frames set pixel 0 dark, pixel 1 over-lit (clamped, the largest step), pixel 2 at i_bot/2 and
pixel 3 at i_bot. Six reads follow from t_frame_end + 100 ns, 600 ns apart. Each raises RSEL,
raises CSEL 100 ns later and holds it for 400 ns, so that the final value is defined, then drops
CSEL and drops RSEL 20 ns after it. The reads are pixel 0 (the first read after the frame), pixel 1
(dark to saturated), pixel 0 (saturated to dark), pixels 2 and 3 (in-span steps), and pixel 2 again
after a further 100 us with no read. In that idle time BUS floats and COL falls to VSS.

For each CSEL rising edge the post script finds how long OUT takes to stay within 2 mV of its value
1 ns before CSEL falls. It needs exactly six CSEL pulses. settle prints hold_span_v (dark minus
over-lit hold at this corner) from the deck, then settle_first_ns, settle_dark_to_sat_ns,
settle_sat_to_dark_ns, settle_in_span_a_ns, settle_in_span_b_ns, settle_after_idle_ns and
settle_ns, the worst of them.

The time step is at most 20 ns, so that the 100 us idle stays short to run. A copy run with at most
2 ns gave settle_ns 114.42 ns against 114.71 ns at ss_hot and 60.21 ns against 60.08 ns at tt
(signoff sim, 2026-12-22).

## spread

spread measures the spread (max - min) of ten consecutive reads of one pixel (row read_spread,
every corner, design review R8). The channel runs from PWL sources with the sequencer's read
timing. RSEL rises, CSEL follows 100 ns later for 200 ns, RSEL falls 20 ns after CSEL, and a read
starts every 360 ns. The frames are those of the other channel benches, with pixel 1 over-lit and
pixel 2 at mid-span (i_bot/2). One read of pixel 1 comes first, then ten reads of pixel 2.

The post script takes OUT at the host's sample instant, CSEL + 199 ns (just before CSEL falls), for
each read of pixel 2. spread prints every read (read1_v to read10_v), first_minus_last_mv (the
residue of the step from the over-lit read) and spread_mv.

## droop

droop measures the hold node's droop over 100 us (row droop, at the 85 C corners). It is a pixel
bench with five pixels, each with its own bench photodiode. The supplies are fixed and the gates
are driven straight at VDD and VAB, without level shifters.

Pixel A holds the top level with an over-lit PD. Its DRST, CRST and SMP stay on until the other
pixels' SMP ends, so PD and hold sit at the reset level. Then all three turn off and the PD
integrates down to the anti-blooming clamp. The other four pixels get the sequencer's frame after a
flushed power-up reset and t_int of integration. Pixel D is dark and gives the corner's dark level.
Pixels B, E and C see 1.4 x i_bot, so that they sit at least 0.6 V below the dark level. B is not
read, and its PD integrates on to the clamp after the frame. E is not read either, but its DRST
stays on, so its PD sits at the reset level and the leak through the sample transistor runs the
other way. C is read for 300 ns, 20 ns after the frame, into the core's column sink with the core
as a unity-gain buffer into 5 pF. So the followers of B and E were last left by a frame and that of
C by a read. The first cut's droop came from the follower's source in both cases (review of the
first cut, F1).

The hold starts 160 ns after C's read and lasts 100 us. droop prints hold_top_v (A), hold_dark_v
(D), depth_v (D minus B), the change of each hold over the 100 us as droop_top_mv (A),
droop_bottom_mv (B), droop_bottom_pd_reset_mv (E) and droop_bottom_after_read_mv (C), pd_min_v (the
lowest PD of A, the clamp) and droop_mv, the largest of the four. Every measure is preset to -1,
and the deck stops with exit code 2 and no droop_mv when a measure fails or when B, E or C is less
than 0.6 V below the dark level.

## leak

leak measures the hold node's leakage through the pixel's own devices at one operating point (own
row leak, at the 85 C corners, at most 2 pA, design review R4). Two pixels have their hold and PD
forced by voltage sources, every gate off (DRST at VAB, the others at 0 V) and COL at 0 V. In the
top case hold is at VDD - 0.9 V, near the dark level, and PD at 0.4 V, at the clamp as when
over-lit, which gives the sample transistor its largest Vds. In the bottom case hold is 0.6 V lower
(VDD - 1.5 V) and PD is back at its reset level (VDD - 0.9 V), so the leak runs the other way
through the sample transistor. A 0 V source in series with each hold node carries the leak. leak
prints leak_top_fa, leak_bottom_fa and leak_fa, the larger of the two. gmin is 1e-15 S here too,
because the default would read as pA of leakage.

## lag

lag measures image lag one frame after a bright frame, and the dark level's drift over 30 frames
(own rows lag and drift, review of the first cut, F10). It is a pixel bench with the channel's four
frame drivers (lvlsh cells for VRST, DRST, CRST and SMP, with VLO at VAB for VRST and DRST). Each
driver line carries 150 fF for the line's other 13 pixels and its wire, as the lvlsh bench loads a
driver. The supplies ramp from 0 V in 20 ns as at power-up. PWL and pulse sources at VDDD make the
sequencer's signals, the power-up flush and then a frame every t_int + 880 ns, 31 frames in all.
The pixels are unselected, with COL at 0 V as the column sink leaves it between reads. Pixel B
stays dark. Pixels A and O are lit only in the integration before the second frame, A at 4 x i_bot
and O at i_over, and are dark after it.

Holds are taken 30 ns after each frame's SMP falls. lag_4x_mv and lag_overlit_mv are the
differences between A's and O's holds and B's at the third frame, one frame after the bright one,
and lag_mv is the larger. bright_signal_mv is B's hold at the third frame less A's at the second,
the bright frame's signal. drift_mv is max - min of B's hold over the 30 frames after the
priming frame, and hold_dark_first_v and hold_dark_last_v are its first and last values. The
priming frame is left out because its dark current runs only from the power-up reset, 0.5 us
instead of 4.4 us, and priming_minus_first_mv prints how much higher its hold sits. A failed measure stops the
bench. The time step is at most 5 ns, because a 10 ns ceiling ended in 'timestep too small' in a
driver's latch at ff_hot (Design failures, Benches).

## pm

pm measures the phase margin of the readout core's amplifier into 5 pF at unity gain (row pm, at
least 60 deg at every corner, design review R9). signoff/core.toml runs the same deck on the
extracted core alone (row pm_core).

The core (xschem/core.sch) has 5 pF on OUT and its loop broken at INN. A 1 TH inductor from OUT to
INN closes the loop at DC and an AC source drives INN through 1 TF, so the loop gain is T =
-v(out)/v(inn). INP is COL, and COL sits at the pixel's own levels, made by two pixels. The first
(xpd) gets a soft reset, VRST and CRST at VDD for 200 ns and then CRST low, charge injection
included. Its hold starts at 1.0 V, below any span bottom as after an over-lit frame, and its value
at the end of a 300 ns transient is the dark level. Its follower reads into its own 5 uA sink, so
no node of it floats. 100 GOhm from its hold to ground gives the operating points that follow a DC
path, without which they failed and fell back on a transient operating point. It leaks 23 pA, 0.03
mV over the 300 ns. The read pixel (xpr) has RSEL at VDD and its hold forced by a source, and its
follower drives COL into the core's column sink. That source takes the dark level (top), dark - 0.3
V (mid) and dark - 0.6 V (bottom).

At each level an operating point and an AC sweep from 10 Hz to 1 GHz (50 points a decade) follow.
The loop gain's phase at 10 Hz must be within 5 deg of 0, else the loop's sign is wrong and the
deck stops. The unity-gain frequency is the first falling 0 dB crossing, interpolated in log f, and
the phase is interpolated there too. A level with no crossing stops the deck with exit code 2 and
no pm_deg. pm prints hold_dark_v, col_top_v, col_mid_v, col_bot_v, pm_top_deg, pm_mid_deg,
pm_bot_deg, pm_deg (the worst), ugf_mhz (at the worst level) and a0_db (the lowest loop gain at 10
Hz, the open-loop DC gain).

## power

power measures the readout core's supply power (amplifier, column sink and bias) during a read (row
power, at most 3 mW at tt). A read pixel with its hold forced at mid-span, 0.3 V below the dark
level, reads into COL, the core's column sink. A second pixel's soft reset gives the dark level, as
in the pm bench. The core is a unity-gain buffer (INP = COL, INN = OUT) into 5 pF, and its 10 uA
IBIAS comes from the core's own supply. The core, its bias source and the read pixel hang on their
own supply, so I_col, which flows from VDD through the read pixel's follower, is counted (review of
the first cut, F3). The dark-level pixel only sets the level and hangs on VDD. We take the power
from a 2 us transient and never from a bare operating point. power_mw is the mean of that supply's
power over 1 to 2 us, printed by its .meas. The deck also prints hold_dark_v and col_mid_v.

## lvlsh

lvlsh measures the level-shifting driver's edge delays, its low level and its rest current (own row
lvlsh, at most 10 ns at every corner, design review R6). Two drivers share one input. X1 has VLO at
VSS, and X2 has VLO at VAB like the DRST driver. The input comes from a dac_bridge at the corner's
VDDD with 1 ns edges, rising at 60 ns and falling at 130 ns. OUT and OUTB each carry 150 fF, the
largest driver load (16 pixel gates and the column wire). The supplies ramp from 0 V in 20 ns with
IN low, and OUT must come up low before the first edge.

A delay runs from 50 % of the input to 50 % of the output's swing (VLO to VDD), for every edge of
OUT and OUTB of both drivers. With IN high at rest (120 to 130 ns) OUT must sit within 1 % of VDD
of VDD and OUTB within 1 % of VDD of its VLO. The rest current is each driver's VDD plus VDDD
current, averaged at rest with IN high and with IN low (190 to 200 ns), the worst taken. lvlsh
prints delay_rise_ns and delay_fall_ns (OUT of X1), delay_ns (the worst of the eight edges),
vlo_out_v (X2's OUT low level) and iq_na. It prints nothing when a measure or a check fails.

## rtl

The rtl bench is the sequencer's Icarus testbench (rtl/tb/sequencer_tb.sv), run at no corner by
`make -s rtl-check` (row logic_bench). It prints `failures = N`, the number of failed checks,
and make exits non-zero only when the testbench does not compile or does not run to its end. Its
bit maps are written from the architecture, not taken from the RTL, so a swapped or shifted bit
fails (design review R2). `make rtl-lint` runs Verilator and Icarus on the sequencer, and both must
be silent.

A monitor checks every output change and every falling clock edge. It checks the phase widths
(flush 400 ns, CRST 200 ns, gaps 40 ns, SMP 200 ns, DRST 400 ns, CSEL 100 ns after RSEL and 200 ns
long, valid within one clock after CSEL + 150 ns, RSEL 20 ns after CSEL), the flush bit (160 ns in
the reset flush and in DRST, 80 ns in CRST) and the interlocks (CRST never with SMP, SMP never with
DRST, no RSEL from CRST to the end of SMP, one RSEL at most, CSEL only with RSEL, valid only with
CSEL, ready low in the flush, the flush bit never with SMP, RSEL or CSEL). Every operation that
starts must be the next accepted request, and every output must fall at once under rst_n.

The scenarios are these. A frame asked at once after reset waits for the flush, with exact output
words in the flush and the frame. A read from idle, a read asked during a frame and a frame asked
during a read each run in turn. In the review's case (frame at 0 ns, row 5 at 60 ns, row 2 at 420
ns, each held until accepted) row 2 is refused by ready low until row 5 starts, then waits, and all
three run in turn. A one-cycle rd while ready is low is refused and never served. With frame and rd
together the frame is taken and the read is not. Every row decodes to itself. A reset in the middle
of SMP with a read waiting takes every output low at once, and the flush and a DRST come again
before the next SMP (design review R1). A read asked at once after a reset while idle waits for the
flush. At the end no accepted request may be lost, and flush pulses must have been seen in every
phase.

The read modes add their own checks: valid at CSEL + 160 ns and 40 ns wide, a burst's samples 80 ns
apart and exactly as many as asked, a window's rows in order 200 ns apart with 20 ns of CSEL alone
and no RSEL between them, CSEL's width in each mode, and an offset frame's DRST of 400 ns with CRST
40 ns after it. The scenarios add bursts of 3, 1 and 8 samples and a count cut to 8, windows of 5,
16 (wrapping past row 15) and 1 rows, mode 3 read as single, an offset frame from idle with exact
output words, a frame asked during a burst and during a window, an offset frame during a window and
a window during it, a single read and a burst during an offset frame, each mode asked during each
other, an offset frame and a window asked together (the frame is taken, and the window, held on rd,
is taken after it), and a reset in the middle of a window with a frame waiting (both dropped).
Every wait has a time-out and a watchdog ends the run at 200 us (the scenarios take about 50 us),
so a fault fails a named check instead of hanging. The planted faults seq_no_flush, seq_swap_bits
and seq_window_short (a window one row short) must each give failures above 0.

## offset

The offset bench gives the untrimmed offsets for `make mc` and the datasheet. No row judges it,
so `signoff run` skips it, and `make mc` runs it over 20 mismatch samples at tt, each of which
draws a new pixel, column sink and buffer. One dark pixel goes through a flushed reset and a
frame by the level shifters, is then selected and read by its follower into the core's 5 uA
column sink. dark_v is COL at the host's sample instant, and its spread over the samples is the
pixel-to-pixel dark level. The buffer then follows an INP held 0.25 V below that level, and
amp_offset_mv is OUT - INP from an operating point. Because each sample also draws a new column
sink, the dark_v spread is that between pixels of different columns, a little more than within
one column.

## adc_transfer

adc_transfer converts sixteen pixel levels at once, one on each of sixteen columns that share one
ramp, so a single 12-bit conversion gives sixteen points of the ADC's transfer curve (rows
adc_inl, adc_full_scale, adc_conversion_time, adc_column_power and adc_shared_power, judged at tt
in this first cut). Each column has the reference row, a drawn pixel whose hold is forced, a 5 uA
sink mirrored from one bias diode as in the core, 0.1 pF for its wire and idle pixels, and a
comparator, with 50 fF on OUT for the latches. The ramp drives the sixteen C2s and 3 pF of wire.
Every gate is an ideal PWL at VDD level (VAB for the low DRST and VRST), because the level
shifters are not in this bench.

The run starts from an operating point and runs one frame, which samples every reference row and
one dark pixel that is never selected. Until 20 ns before the first conversion, each column's
pixel has its hold forced, through an ideal switch, to the dark pixel's hold less its level:
fifteen steps over 0.65 V and one 0.9 V below, beyond the window at every corner. A 10-bit
conversion then leaves C1 and x as a conversion does, and the 12-bit conversion that the post
reads follows it in the sequencer's order: the reference selected 5 ns before CONV, RST 10 ns
after it, AZ from 100 to 580 ns, STEP at 585 ns, the reference off and the pixel on at 590 ns,
RST released at 810 ns and the count from 960 ns.

The counter and the latches are the logic's, tested in its own bench (adc-check). The post
(`python3 -m lavra.adc_post adc_transfer`) takes each comparator's first OUT rise after the count
starts, floors the time in 4 ns counts into a code, and gives full scale to a comparator that
never flips. Each code is set against its COL difference, the reference as AZ opens less the
pixel as the count starts. A best-fit line over the columns that flipped gives gain, offset and
inl_codes, and inl_fine_codes repeats the fit on the unrounded flip times. It also prints the
settling of COL and of the ramp at AZ's end, the kickback, the conversion time, and the power of
the worst column and of the ramp with IRAMP. The run uses KLU, a 4 ns step ceiling and reltol
1e-5, about 2 minutes a corner; flip times agree within 0.05 code with a 1 ns ceiling at reltol
1e-6.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_lv |
|---|---|---|---|---|---|
| gain (codes/mV of COL) | 5.746 | 6.313 | 6.335 | 5.203 | 5.203 |
| offset (codes) | 600.4 | 719.2 | 754.3 | 496.7 | 502.7 |
| INL, integer codes | 0.528 | 0.372 | 0.386 | 0.496 | 0.490 |
| INL, unrounded flip times | 0.050 | 0.039 | 0.017 | 0.050 | 0.042 |
| points in the window of 16 | 15 | 14 | 14 | 15 | 15 |
| beyond-window code | 4095 | 4095 | 4095 | 4095 | 4095 |
| column power, worst (uW) | 31.39 | 24.06 | 17.91 | 38.05 | 21.24 |
| ramp power with IRAMP (mW) | 0.348 | 0.315 | 0.315 | 0.381 | 0.316 |

These come from `signoff sim` of the bench at each corner (2026-12-24); the conversion takes
17.343 us at every corner. At ss the 0.65 V level (530-535 mV at COL) reads full scale: the
window ends about 535 mV above the reference there, against 608 mV at tt and 690 mV at ff, which
still covers the 0.48-0.50 V span. Column power does not yet count the latches, nor the shared
power the counter. Not run yet: mismatch, other supplies and a 10-bit transfer.

## model

The model bench is a command (`python3 -m lavra.model`) that simulates its blocks at the corner
through signoff's header and netlist, fits them, and prints the model's figures. Its decks are in
benches/model/, one a block run:

| Deck | Run | Gives |
|---|---|---|
| frame.spice | a dark and an over-lit pixel through one real frame, drivers included | dark level (span top) and span_v |
| follower.spice | .dc of the follower, hold forced over the span, into the core's column sink | follower transfer (quadratic fit) |
| amp.spice | .dc of the core's amplifier at unity gain into 5 pF | amplifier transfer (quadratic fit) |
| caps.spice | .ac into the hold and PD nodes, switches off, biased at mid span | c_hold_ff, c_pd_ff |
| path.spice | .dc of the whole read path (column, select, idle selects, core), then .noise at mid span | transistor INL, read-chain noise |

The model INL is that of the composed parabola over the 0.6 V span below the dark level, |c2|
S / (6 gain), and inl_gap_pct compares it with the best-fit INL of the path's own .dc sweep in
the same run. The kT/C terms are referred to hold with the charge-sharing ratio alpha =
C_pd / (C_pd + C_hold): the PD reset (alpha sqrt(kT/C_pd)), the hold reset ((1 - alpha)
sqrt(kT/C_hold)) and the sample switch opening (sqrt(alpha kT/C_hold)). The three add up to
kT/C_hold. We take each reset as kT/C although a soft reset leaves about half, so the estimate
errs high.

Read noise is an estimate from .noise: ngspice has no periodic noise analysis and its devices
are silent in transient. The path's output noise is integrated from 1 Hz to 10 GHz and divided
by the chain gain. The bench prints every device's share of it and stops on a negative or nan
density, on a .noise output it cannot read, and when the devices' powers do not add up to the
total within 1 % or our integral differs from ngspice's onoise_total by more than 3 %. We
integrate the noise1 spectra ourselves, because ngspice 45's integrated per-device totals
(noise2) are wrong for OSDI devices (each finger of the core's Mcs showed 58.8 mV there against
5.7 uV from its spectrum). rppd makes noise (Rz, about 31 uV at OUT at tt).

dr_db is 20 log10(0.6 V / total), with the total the rms sum of the read noise and the three
kT/C terms. It is not printed where span_v is below 0.6 V. read_range_mv is the expected range
of ten reads of one hold, from the output noise above 1 / (ten reads of 360 ns): lower
frequencies move all ten reads together. It stands beside the read_spread row, whose
transistor run is noiseless.

## flow

The flow bench (`make -s flow`, flow/run.sh, at no corner) takes the sequencer through the kit's
stock OpenROAD flow scripts into an empty build/flow, from synthesis (slang reads the
SystemVerilog) to the routed and filled design, with a fixed seed (OR_SEED 1). The flow repairs
timing at both Liberty corners (CORNERS slow fast): slow is sg13g2_stdcell_slow_1p08V_125C and
fast sg13g2_stdcell_fast_1p32V_m40C, which hold the channel's VDDD of 1.08 to 1.32 V and its
-20 to 85 C. The settings from `signoff help closing` are used where they apply (hold margin
0.1 ns, clock-tree clusters of 8, the track grid and the layer adjustment, fillers without
decap cells).

flow/constraint.sdc puts the 20 ns clock on in_i[0] with a 5 % derate on cells and nets (early
0.95, late 1.05). The d_cosim host changes its inputs on the falling edge, so inputs arrive up
to 1 ns after it. Outputs may take 10 ns, leaving the level shifters the other half cycle.

The routed design is timed in standalone OpenSTA (flow/timing.tcl) once with each Liberty, on
the flow's netlist and SPEF. We do not time it in OpenROAD because its SPEF reader misses the
clock buffers whose names carry the port's brackets (clkbuf_0_in_i[0]), which leaves the clock
tree without wire load. Both corners take the one extraction that the flow writes. flow/figures.py
prints setup_slack_ns and hold_slack_ns (the worse of the two corners) and route_violations from
the detailed router's DRC report, whose count must agree with the route step's own figure. Any
step that stops, and any report it cannot read, ends the bench with no figure.
