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
 host (bench): clk rst_n frame rd addr[3:0]  <-- ready valid       VDDD 1.2 V | VDD 3.0-3.6 V
      |
 [sequencer.sv, d_cosim] --flush drst crst smp rsel[15:0] csel--> [lvlsh x21] --gates 0/VDD (DRST: VAB/VDD), VRST VAB/VDD-->
                                                              |
 PD0..15 (bench photodiodes) -> [column: 16 x pixel] --COL--> [colsel] --BUS--> [core: amp] --OUT--> 5 pF
                                        |                 15 idle colsel on BUS   |
                                        +------- [core: colsrc] <--- IBIAS 10 uA (bench)
```

pixel (xschem/pixel.sch): diode reset, hold reset, sample pass transistor, source follower and
row select on the follower's drain, all sg13_hv_nmos; 250 fF cap_cmim hold. The reset is
flushed: the reset drain VRST is pulled to VAB at the start of every reset, then returns to VDD
for a soft reset that starts from the same level every frame, so nothing of the last frame
remains. lvlsh: lv input inverters on VDDD, hv latch with current-limited PMOS, hv output
inverters whose low rail is VLO (VAB for DRST, the anti-blooming clamp, and for VRST). colsel:
hv transmission gate. core: amp (hv PMOS input pair, Miller Cc with rppd Rz) + colsrc (one hv
NMOS sink, 5 uA) + the bias diode; it is drawn in Magic (layout/core.tcl) and simulated
extracted. spice/column.spice and spice/channel.spice are the levels above the cells;
rtl/sequencer.sv the sequencer (ready and valid for the host, one pending request, flush for
VRST).

![core layout](doc/plots/core_layout.png)

## Results

From `make test` (pytest, then `signoff run signoff/lavra-scan.toml`), run by `.ci/run` on a clean
clone at commit 4602f63 with an empty HOME, 2026-12-22: 11 min 5 s on 8 cores, last line
SIGNOFF OPEN (everything that failed stands in signoff/pending). Every figure is on the
schematic (no layout is drawn yet). Worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V,
-20 C), ss_hot (3.0 V, 85 C), ff_hot (3.6 V, 85 C); mismatch rows over 20 samples at tt.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| inl: best-fit INL, hold to output, 0.6 V span | <= 1 % of span | 0.177 % | ss_cold | met on the schematic; extracted core pending |
| settle: read settling to 2 mV, into 5 pF | <= 150 ns | 114.7 ns | ss_hot | met on the schematic; extracted core pending |
| read_spread: ten reads of one pixel | <= 1 mV | 0.059 mV | ss_hot | met |
| droop: hold droop over 100 us at 85 C | <= 2 mV | 1.58 mV | ff_hot | met |
| pm: phase margin into 5 pF | >= 60 deg | 69.1 deg | ff_hot | met on the schematic; extracted core pending |
| dr: dynamic range (model, worst corner) | >= 66 dB | - | - | pending: model not built |
| power: amplifier + column source | <= 3 mW | 1.004 mW | tt | met |
| model_inl_gap: model INL vs transistors | <= 0.3 % | - | - | pending: model not built |
| inl_mc: INL over mismatch | <= 1 % | 0.139 % | tt, sample 3 | met on the schematic |
| settle_mc: settling over mismatch | <= 150 ns | 62.8 ns | tt, sample 18 | met on the schematic |
| inl_stretch (stretch) | <= 0.3 % | 0.177 % | ss_cold | met |
| dr_stretch (stretch) | >= 70 dB | - | - | pending: model not built |
| typ_reads (own): reads not returning their row | 0 | 0 | tt | met |
| typ_span (own): dark to over-lit hold span | >= 0.6 V | 1.156 V | tt | met |
| typ_holds (own): holds out of order with light | 0 | 0 | tt | met |
| span (own): pixel's hold span at each corner | >= 0.6 V | 0.965 V | ss_cold | met |
| lvlsh (own): level-shifter edge delay | <= 10 ns | 4.64 ns | ss_hot | met |
| rtl (own): sequencer testbench failures | 0 | 0 | - | met; planted faults (no reset flush, two output bits swapped) caught |

dr and model_inl_gap have no bench yet; they stand in signoff/pending with the parts not built
yet (core layout and extraction, model, datasheet, the sequencer's flow). Only SIGNOFF PASS is
signed off. CI prints signoff/pending.

Headroom chain at tt and ss_cold (hold, COL, OUT at the span's top and bottom, the over-lit
levels): doc/headroom.md. Where the build departs from the plan, and why: docs/plan-changes.md.

Known property, not a limit of the specification: the soft-reset pixel compresses the light
signal near dark (the first 0.07 of the span-bottom photocurrent moved hold 13 mV where ~45 mV
is linear; typ at tt), because the sample transistor shares charge in subthreshold there.

## Use

    make typ     # the whole channel at typical through the sequencer: reads 5, 2, 5, 5, 5, then every row
    make test    # pytest, then signoff run signoff/lavra-scan.toml (its last line is the verdict)

Also `make corners` (every transistor bench at every corner), `make mc` (20 mismatch samples of
inl and settle at typical). `make layout`, `make model` and `make datasheet` are not built yet:
they exit 1 and point at signoff/pending.

## Tools the project needs

ngspice 45 with XSPICE d_cosim and its Icarus shim (ivlng), xschem, Icarus Verilog, Verilator
(lint), Python 3 with the packages of requirements.txt, the IHP SG13G2 kit under $PDK_ROOT, and
`signoff`, the project's sign-off tool: only a last line SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands in signoff/pending. `.ci/run` installs what it can
and runs `make test`.

## Where things are

| Folder | What |
|---|---|
| xschem/ | leaf cells pixel, lvlsh, colsel, amp, colsrc, core (.sch + .sym); xschem/gen/ writes all but pixel |
| spice/ | column.spice, channel.spice (hand-written levels), sequencer.spice (d_cosim wrapper) |
| rtl/ | sequencer.sv, its testbench (rtl/tb/) and rtl.mk |
| benches/ | one ngspice deck a bench; photodiode.spice (bench model), conditions, frames, fixture includes |
| lavra/ | Python: raw reading (spicelib), INL and settling measures, post scripts, the typ host |
| tests/ | pytest with known answers; tests/faults/*.patch (deliberate test bugs) |
| signoff/ | lavra-scan.toml, lavra-scan.limits.toml (locked copy), pending |
| docs/ | review.md (findings R1-R11 and their tests), failures.md (design failures), headroom.md |

Netlists and runs go to build/, never committed.
