# lavra-scan

lavra-scan is analog IP on IHP SG13G2: a random-access pixel readout channel for a
region-of-interest machine-vision sensor, 3.0-3.6 V, -20 to 85 C. One column of 16 n-channel
sample-and-hold pixels shares a column current source; hv level-shifting drivers run the pixel
gates; a transmission-gate column select puts the column on an output bus; a two-stage Miller
buffer drives 5 pF at unity gain. A SystemVerilog sequencer, run inside ngspice through d_cosim,
takes frames and random reads from the host. Sampling is separate from reading, as in the
random-access photodiode array it brings to this process (Yadid-Pecht, Ginosar and
Shacham-Diamand, "A Random Access Photodiode Array for Intelligent Image Capture"): the
photodiode's charge is shared onto a MIM hold capacitor, and a row-selected source follower
reads that value as often as the host asks within one integration period.

## Block diagram

```
 host (bench): clk rst_n frame offset rd addr[3:0] mode count  <-- ready valid   VDDD 1.2 V | VDD 3.0-3.6 V
      |
 [sequencer.sv, d_cosim] --flush drst crst smp rsel[15:0] csel--> [lvlsh x21] --gates 0/VDD (DRST: VAB/VDD), VRST VAB/VDD-->
                                                              |
 PD0..15 (bench photodiodes) -> [column: 16 x pixel] --COL--> [colsel] --BUS--> [core: amp] --OUT--> 5 pF
                                        |   |             15 idle colsel on BUS   |
                                        |   +-- [colclamp] (while CSEL or CRST)   |
                                        +------- [core: colsrc] <--- IBIAS 10 uA (bench)
```

pixel (xschem/pixel.sch): diode reset, hold reset, sample pass transistor, source follower and
row select on the follower's drain, all sg13_hv_nmos; 250 fF cap_cmim hold; the photodiode is
the kit's n+/p-substrate dantenna at 342 um2, drawn in the cell, and the bench supplies only its
light current. The pixel is drawn in Magic (layout/pixel.tcl, 20.6 x 34.6 um, fill factor
48 %) with the hold node's diffusions inside an n-well ring on VDD and a p+ ring on VSS around
it, and its hold capacitor shielded from every photodiode (0.015 fF to all of them together).
Sixteen pixels abut into the column, which is drawn as one cell (layout/column.tcl) and
simulated extracted whole, so the rows see the coupling between pixels. The reset is
flushed: the reset drain VRST is pulled to VAB at the start of every reset, then returns to VDD
for a soft reset that starts from the same level every frame, so nothing of the last frame
remains. lvlsh: an lv inverter and cross-coupled NANDs on VDDD, so the hv latch's pull-downs
make before they break, an hv latch with long PMOS pull-ups, isolating inverters and hv output
inverters whose low rail is VLO (VAB for DRST, the anti-blooming clamp, and for VRST); it is
drawn (layout/lvlsh.tcl) and keeps its nodes within 0.11 V of the rails. colclamp: a follower
matched to the pixel's with its gate at VDD/3, on COL while CSEL or CRST is high, so COL does
not fall far below the span on an over-lit read and the hold reset does not pull COL below
ground; it is drawn at the column's foot (layout/colclamp.tcl, 20.6 x 46.3 um). colsel:
hv transmission gate, drawn (layout/colsel.tcl, 20 x 9 um) with its own Metal3 segment of the
output bus, so sixteen selects make the bus. core: amp (hv PMOS input pair, Miller Cc with rppd Rz) + colsrc (one hv
NMOS sink, 5 uA) + the bias diode; it is drawn in Magic (layout/core.tcl) and simulated
extracted. spice/column.spice and spice/channel.spice are the levels above the cells;
rtl/sequencer.sv the sequencer (ready and valid for the host, one pending request, flush for
VRST, and the read modes: single, a burst of up to eight samples of one row 80 ns apart, a window
of up to sixteen rows at 200 ns a row, and the offset frame).

![core layout](doc/plots/core_layout.png)

![pixel layout](doc/plots/pixel_layout.png) ![four abutted pixels](doc/plots/pixel_strip.png)
![column of sixteen pixels](doc/plots/column_layout.png)
![column select layout](doc/plots/colsel_layout.png) ![level shifter layout](doc/plots/lvlsh_layout.png)
![column clamp layout](doc/plots/colclamp_layout.png)

The column ADC (one single-slope converter a column, converting COL before the column select)
is built as first-cut blocks on their schematics, each with its own bench and rows in
signoff/lavra-scan.toml, but is not yet wired into the channel: ramp (xschem/ramp.sch, a Miller
integrator shared by every column, 4096 counts over 0.71 V at tt), comparator
(xschem/comparator.sch: input switch, two 2 pF coupling capacitors, an auto-zeroed band-limited
preamplifier and an output on VDDD), refrow (xschem/refrow.sch, a shielded dark reference of five
pixel front ends) and rtl/adc.sv (the shared Gray counter and a column's twelve capture
registers, with its own Icarus testbench). The sequencer's conversion request, the converter in
spice/channel.spice and the whole-channel conversion bench are the next step; until then the
channel's ports below are unchanged.

## Channel ports (spice/channel.spice)

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0-3.6 V | pixels, drivers, column select, core |
| VDDD | supply | 1.08-1.32 V | the drivers' input inverters (the sequencer's logic level) |
| VSS | supply | 0 V | ground, NMOS bodies |
| VAB | bias | 1.2 V | DRST's off level (anti-blooming clamp) and VRST's flush level |
| IBIAS | bias | 10 uA into the pin | the core's bias diode (amplifier and column sink) |
| VIDLE | bias | 1.0 V | column side of the 15 idle column selects on the bus |
| L_FLUSH, L_DRST, L_CRST, L_SMP | in | VDDD | reset flush, diode reset, hold reset, sample (all pixels) |
| L_RSEL0..L_RSEL15 | in | VDDD | row selects |
| L_CSEL | in | VDDD | column select |
| PD0..PD15 | analog | 0-VDD | photodiode nodes (the photodiodes are outside the channel) |
| OUT | out | about 0.1-1.9 V | buffer output, 5 pF load; the span reads 0.45-1.9 V; an over-lit read at 10 x i_bot gives 0.12-0.46 V over the corners (settle bench), and a brighter pixel takes OUT below that, onto the buffer's floor, at the slow corners |

## Results

From `make test` (pytest, then `signoff run` on each drawn cell's configuration and on
signoff/lavra-scan.toml), run by `.ci/run` on a clean clone of b23d8bb with an empty HOME and
../shared beside it, 2026-12-24: 69 min 57 s on 8 cores. The aim is 30 minutes, and the
clean-clone run of 5defc3b took 30 min 55 s on the machine of the earlier sessions; on this one
each bench that ran 9 s or more there took 1.7-2.6 times as long, and typ at tt ran 30 min 3 s,
past signoff's default time-out, so the typ bench may run 60 minutes. Each figure in the table
equals the one it gave before at the digits shown, but for droop_pixel: 0.069 mV here against
0.068 mV. pytest passed 136 of 136. The drawn cells' configurations (core, colsel, lvlsh, pixel,
column, colclamp) each end SIGNOFF PASS with zero DRC errors and an LVS match. The channel ends
SIGNOFF OPEN: the one item that fails, read_spread, stands in signoff/pending, because signoff
cannot judge a pixel's row on a column extracted whole (its figure is met in
read_spread_column). The lock check passed in every configuration.

In that run the channel simulates the extracted core, column (sixteen drawn pixels extracted as
one cell), column select, level shifters and column clamp, C only (Magic 8.3.629). The column
ADC's blocks run alone on their schematics. "Extracted" below means that netlist; "model" is the
Python read-chain model (lavra/model.py) fitted to block runs at the same corner on the same
cells. Worst over tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C), ff_hot (3.6 V,
85 C) and ff_hot_lv (3.0 V, 85 C); mismatch rows over 20 samples at tt. doc/datasheet.md was
written by `make datasheet` in the same clone from this run and a `make mc` run after it.

| Row | Limit | Worst | At | Netlist | Status |
|---|---|---|---|---|---|
| inl: best-fit INL, hold to output, 0.6 V span | <= 1 % of span | 0.197 % | ss_hot | extracted | met |
| settle: read settling to 2 mV, into 5 pF | <= 150 ns | 68.4 ns | ff_hot | extracted | met |
| read_spread: ten reads of one pixel | <= 1 mV | not judged (signoff finds no pixel cell in the bench) | - | extracted | pending (tool) |
| droop: hold droop over 100 us at 85 C, pixel bench | <= 2 mV | 0.068 mV | ff_hot | extracted pixel | met |
| pm: phase margin into 5 pF | >= 60 deg | 68.2 deg | ff_hot_lv | extracted | met |
| dr: dynamic range, 0.6 V over the noise at hold | >= 66 dB | 67.00 dB | ff_hot_lv | model | met |
| power: amplifier + column source | <= 3 mW | 1.020 mW | tt | extracted | met |
| model_inl_gap: model INL vs transistors | <= 0.3 % | 0.0063 % | tt | model | met |
| inl_mc: INL over mismatch | <= 1 % | 0.158 % | tt, sample 7 | extracted | met |
| settle_mc: settling over mismatch | <= 150 ns | 64.6 ns | tt, sample 15 | extracted | met |
| inl_stretch (stretch) | <= 0.3 % | 0.197 % | ss_hot | extracted | met |
| dr_stretch (stretch) | >= 70 dB | 67.00 dB | ff_hot_lv | model | missed (gates nothing; three attempts in doc/failures.md, Read noise) |
| function_typ: reads not returning their row, tt | 0 | 0 | tt | extracted | met |
| function: the same at every corner | 0 | 0 | all five | extracted | met |
| logic_bench: sequencer testbench failures | 0 | 0 | - | RTL | met |
| logic_setup_slack: worst of slow and fast, 5 % derate | >= 0 ns | 6.172 ns | slow | routed | met |
| logic_hold_slack: the same | >= 0 ns | 0.125 ns | fast | routed | met |
| logic_route: violations after detailed routing | 0 | 0 | - | routed | met |
| pm_core (signoff/core.toml): core alone | >= 60 deg | 68.2 deg | ff_hot_lv | extracted | met |
| droop_pixel (signoff/pixel.toml): pixel alone | <= 2 mV | 0.069 mV | ff_hot | extracted | met |
| droop_column (own, signoff/column.toml): span-bottom pixel under two lit neighbours | <= 0.2 mV | 0.108 mV | ff_hot | extracted | met |
| colclamp_floor (own, signoff/colclamp.toml): COL held by the clamp | >= 0.1 V | 0.102 V | ss_cold | extracted | met |
| read_spread_column (own): read_spread's figure on the drawn column | <= 1 mV | 0.080 mV | ff_hot | extracted | met |
| typ_span (own): dark to over-lit hold span | >= 0.6 V | 1.188 V | tt | extracted | met |
| typ_holds (own): holds out of order with light, offset-frame holds off the dark row | 0 | 0 | tt | extracted | met |
| span (own): hold below dark where the PD reaches its clamp | >= 0.7 V | 0.713 V | ss_cold | extracted | met |
| overlight (own): lowest PD and hold at 20 uA | >= -0.1 V | 0.049 V | ss_hot | extracted | met |
| overlight_read (own): dark read after a 20 uA pixel | <= 150 ns | 72.3 ns | ff_hot | extracted | met |
| stress_rail (own): farthest node past a rail, VDD 3.6 V | <= 0.2 V | 0.085 V | ss_cold | extracted | met |
| stress_device (own): largest voltage across a device less VDD | <= 0.1 V | 0.091 V | ss_cold | extracted | met |
| lag (own): hold one frame after a bright frame | <= 1 mV | 0.004 mV | ff_hot | extracted pixel | met |
| drift (own): dark level over 30 frames after the priming frame | <= 1 mV | 0.048 mV | ss_hot | extracted pixel | met |
| leak (own): hold-node leakage | <= 2 pA | 23.9 fA | ff_hot | extracted pixel | met |
| ktc (own): sampled kT/C at hold | <= 148 uV | 145.6 uV | ff_hot | model | met |
| lvlsh (own): driver edge delay | <= 10 ns | 5.22 ns | ss_hot | extracted | met |
| adc_ramp_* (own, 9 rows): slope error, window, step, lead-in, settling, power | see signoff/lavra-scan.toml | slope error 0.0051 %, window 0.647 V, step left 69.1 mV, power 0.381 mW | all five | schematic | met |
| adc_cmp_* (own, 6 rows): delay spread, power, OUT levels, C1/C2 gain sigma | see signoff/lavra-scan.toml | spread 0.534 ns, 38.3 uW, gain sigma 0.049 % | all five | schematic | met |
| adc_refrow_margin (own): reference less dark pixel, 3.0 and 3.6 V | -4 to 14 mV | 1.46-3.88 mV | ss_cold 3.0 V | schematic refrow, extracted pixel | met |
| adc_refrow_ktc (own): reference kT/C over a pixel's | <= 0.5 | 0.451 | ff_hot 3.6 V | schematic | met |
| adc_logic (own): ADC logic testbench failures | 0 | 0 | - | RTL | met |
| adc_inl (own): sixteen 12-bit codes on one ramp | <= 4.8 codes | 0.528 codes | tt | schematic | met |
| adc_full_scale, adc_conversion_time, adc_column_power, adc_shared_power (own) | 4095; 17.4 us; 50 uW; 0.6 mW | 4095; 17.343 us; 31.4 uW; 0.348 mW | tt | schematic | met |

The read modes run through the whole channel in typ at every corner: a burst of three samples
80 ns apart, a window of all sixteen rows at 200.4 ns a row (every window read, the dark row
right after the over-lit one included, lies within 0.24 mV of its final value at its valid and
settles to 2 mV within 70.7 ns of its row's edge), an offset frame, taken in the dark, whose
holds lie within 1.002 mV of the dark row's, and a window of seven rows after it. The over-lit
read, from dark to a pixel at 10 x i_bot, settles within the settle row with OUT at 0.121 V
(ss_cold) or above, held there by the column clamp (settle bench of that run). A brighter
over-lit pixel leaves OUT on the buffer's floor at the slow corners and settles more slowly. The
model bench names the read chain's noise by schematic device (at ff_hot_lv: follower
110 uV at hold, sink with its bias diode 125, buffer 143, select 48, read chain 225 uV, kT/C
145.5 uV), and a burst read of eight samples gives 70.3 dB there (dr_avg_8_db).

The planted faults are caught: the sequencer without its reset flush (16 failed checks), with two
output bits swapped (1876) and with every window one row short (51), all by logic_bench; the ADC
logic capturing one count late (47, adc_logic); the Miller capacitor drawn at a quarter of its
area in sheet and layout (pm 29.7 deg at ff_hot; it fails pm and pm_core); the input pair's gate
contacts swapped in the layout (LVS of signoff/core.toml); the hold capacitor sized at half its
area in the pixel's sheet and layout (ktc 202.8 uV at ff_hot); and the hold net left open in the
pixel's layout (LVS of signoff/pixel.toml).

Wall time of each bench at its slowest corner in that run, from its run folder's file times,
eight runs sharing the cores: typ 1804 s (tt), spread 551 s (ss_cold), settle 413 s (tt),
adc_transfer 291 s (tt), lag 231 s (ff_hot), inl 228 s (tt), flow 219 s, stress 209 s (ss_cold at
3.6 V), adc_refrow 96 s, model 64 s, span 34 s, lvlsh 33 s, droop 19 s, adc_comparator 9 s, pm
5 s, power, adc_ramp and adc 4 s, leak and rtl 1 s or less.

The crossings that the specification's ranges allow beyond the five corners (ss at -20 C and
3.6 V, sf and fs at -20 C and 3.0 V, passives against transistors) were run once outside CI on
the channel before the pixel was drawn: doc/corners.md. They have not been rerun on the drawn
cells. Headroom chain at tt and ss_cold: doc/headroom.md. Where the build departs from the plan,
and why: doc/plan-changes.md. The review table, each finding with its test or run:
doc/design_review.rst.

Known property, not a limit of the specification: the pixel compresses the light signal near
dark (the first 0.12 of the span-bottom photocurrent moved hold 51 mV where ~76 mV is linear;
typ at tt, 2026-12-23), because the sample transistor shares charge in subthreshold there.

## Use

    make typ        # the whole channel at typical through the sequencer: rows 5 and 2, a burst, a window, an offset frame
    make corners    # every transistor bench at every corner
    make mc         # 20 mismatch samples at typical: inl, settle, the untrimmed offsets and the offset frame
    make layout     # draws core, colsel, lvlsh, pixel, column and colclamp (build/layout/), extracts each, DRC and LVS
    make model      # the read-chain model at every corner: dr_db, the noise by schematic device, burst dr_avg_N
    make flow       # the sequencer through the OpenROAD flow: slack at slow and fast, route violations
    make datasheet  # doc/datasheet.md and its plots, from the last signoff run and make mc
    make test       # pytest, then signoff run on each drawn cell's configuration and on lavra-scan.toml

`make datasheet` runs `make signoff` and `make mc` first where their reports are missing, so on a
clean clone it takes about as long as both.

## Tools the project needs

ngspice 45 with XSPICE d_cosim and its Icarus shim (ivlng), xschem, Icarus Verilog, Verilator
(lint), Magic, Netgen and KLayout (the core's layout, LVS and DRC), Yosys, OpenROAD, OpenSTA and
the OpenROAD flow scripts under $FLOW_HOME (the sequencer's flow), Python 3 with the packages of
requirements.txt, the IHP SG13G2 kit under $PDK_ROOT, and
`signoff`, the project's sign-off tool: only a last line SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands in signoff/pending. Every make target that runs Python installs requirements.txt first when a package is missing. `.ci/run` installs what it can
and runs `make test`.

## Where things are

| Folder | What |
|---|---|
| xschem/ | leaf cells pixel, lvlsh, colsel, colclamp, amp, colsrc, core (.sch + .sym), the schematic source |
| layout/ | core.tcl, pixel.tcl, column.tcl, colsel.tcl, lvlsh.tcl (the drawn cells in Magic), layout.mk |
| spice/ | column.spice, channel.spice (hand-written levels), sequencer.spice (d_cosim wrapper) |
| rtl/ | sequencer.sv, its testbench (rtl/tb/) and rtl.mk |
| flow/ | the sequencer's OpenROAD flow: config.mk, constraint.sdc, run.sh, timing.tcl, figures.py, flow.mk |
| benches/ | one ngspice deck a bench; benches/model/ the model's block decks; photodiode.spice (bench model), conditions, frames, fixture includes |
| lavra/ | Python: raw reading (spicelib), INL, settling and edge measures, post scripts, the typ host, the model, the datasheet and its plots |
| tests/ | pytest with known answers; tests/cases/ the inputs written here (an RC noise deck, flow reports, datasheet reports); tests/faults/*.patch (deliberate test bugs). No test uses a file taken from elsewhere, so there is no tests/fixtures/ |
| signoff/ | lavra-scan.toml, core.toml, pixel.toml, column.toml, colsel.toml, lvlsh.toml (one configuration a drawn cell), corners.toml (the corners for the cells without a locked limits file), the locked limits copies, pending |
| doc/ | datasheet.md (generated), design_review.rst (every finding and its test), benches.md (how each bench measures), cells.md (sizing reasons and ports), failures.md, corners.md, headroom.md, plan-changes.md, plots/ |

Netlists and runs go to build/, never committed.
