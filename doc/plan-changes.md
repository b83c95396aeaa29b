# Where the build departs from the plan, and why

The plan is lavra-scan: architecture (revised after the design review). These are the places
where the built channel differs from it; each names the run that led to it.

| Plan | Built | Why |
|---|---|---|
| VAB ~0.85 V (DRST's off level) | VAB = 1.2 V (benches/conditions.spice) | At 0.85 V an over-lit pixel put COL at 0.13 V at tt, below the buffer's output range, and its read took 161 ns (settle, tt). At 1.2 V the worst read settles in 115 ns (ss_hot) and the pixel still gives a 0.965 V span at ss_cold (span row). |
| Sequencer out[19:0] | out[22:0]: bits 0-19 as the plan's map, 20 ready, 21 valid, 22 flush | Second review, case 1: the host must know when a delayed read is on OUT, and an accepted request must never be lost. One pending request; ready low while it is full. Bit 22 drives the flushed reset (below). |
| A read asked during CRST..SMP waits | A read asked during any part of a frame waits for its end (DRST included) | One operation at a time makes every interlock hold by construction (sequencer.sv header). |
| valid by CSEL + 150 ns | valid from CSEL + 160 ns | valid changes on the 20 ns clock; 150 ns rounded up. |
| I_col 5-10 uA | 5 uA (IBIAS 10 uA, Mcol one finger of Mb's two) | The first cut's 10 uA put an over-lit read's COL at 0.14 V at ff_hot_lv, on the buffer's floor, and that read took 145.7 ns (review of the first cut, F11). At 5 uA the follower's Vgs is ~0.1 V lower and the same read takes 69 ns (settle, ff_hot_lv, 2026-12-22). |
| COL at the span bottom ~0.45 V at ss_cold | 0.37 V | The follower's Vgs with body effect is larger than planned at ss_cold, and the flushed reset's dark level is ~55 mV lower. The buffer works there (pm and gain at span bottom, ss_cold); see doc/headroom.md. |
| INL by .dc with hold forced | hold forced by a bench source that steps 25 levels of 25 mV in the same transient | The .dc through the whole channel took minutes a corner and stopped short in mismatch samples (doc/failures.md). |
| Benches from an operating point | every channel bench powers up from 0 V (`uic`) and flushes | The channel has no well-posed operating point (latches, floating holds); it failed at ff_hot. |
| default simulator settings | gmin 1e-15 S and reltol 1e-5 in benches with floating hold nodes | The default gmin drains hold at several pA, more than the kit's own leakage (doc/failures.md). |
| Soft reset: VRST = VDD, gates at VDD | Flushed reset: VRST is pulled to VAB for the first 160 ns of the power-up flush, 80 ns of CRST and 160 ns of DRST, then returns to VDD; a 21st level shifter makes VRST from the sequencer's flush bit | A soft reset ends in subthreshold and remembers where it started: 50 mV of lag one frame after a bright frame and 66.8 mV of dark-level drift over 30 frames at tt (lag bench with the flush held off, 2026-12-22; review of the first cut, F10). With the flush both are below 0.07 mV at every corner, and the span at ss_cold is 0.910 V. |
| Row select between the follower's source and COL | Row select on the follower's drain; the follower's source is COL | With the select on the source side, an unselected follower's source floated, relaxed by ~0.4 V over 100 us and moved hold 1.7-2.0 mV through the follower's gate-source capacitance at ff_hot (review of the first cut, F1). On the drain side the source stays on the driven COL and the span-bottom droop is at most 0.004 mV (droop bench, 85 C corners). |
| Channel ports VDD VDDD VSS VRST VAB ... | VDD VDDD VSS VAB IBIAS VIDLE L_FLUSH L_DRST ... | VRST is made inside the channel by its own driver. |
| Read-chain noise at HOLD <= 150 uV rms, .noise from 100 Hz to 1 GHz | 183-231 uV over the corners, .noise from 1 Hz to 10 GHz | The band is wider so that nothing is left out: 1/f noise below 100 Hz still reaches a read late in a long frame, and the path's noise falls only 20 dB a decade above 100 MHz (16 uV at OUT between 300 MHz and 1 GHz at tt, path deck in a development copy, 2026-12-23). The pixel's follower and the column sink make about half of the noise power. With kT/C_h the total is 214-273 uV and dr is 66.83 dB at its worst (ff_hot_lv), against the plan's 69 dB (model bench, CI run of 2a7bba3). |
| Sequencer timed by the flow's own reports | the routed netlist and SPEF timed in standalone OpenSTA, once with each Liberty | OpenROAD's SPEF reader misses the clock buffers whose names carry the clock port's brackets and leaves the clock tree without wire load (doc/failures.md). |
