# Where the build departs from the plan, and why

The plan is lavra-scan: architecture (revised after the design review). These are the places
where the built channel differs from it; each names the run that led to it.

| Plan | Built | Why |
|---|---|---|
| VAB ~0.85 V (DRST's off level) | VAB = 1.2 V (benches/conditions.spice) | At 0.85 V an over-lit pixel put COL at 0.13 V at tt, below the buffer's output range, and its read took 161 ns (settle, tt). At 1.2 V the worst read settles in 115 ns (ss_hot) and the pixel still gives a 0.965 V span at ss_cold (span row). |
| Sequencer out[19:0] | out[21:0]: bits 0-19 as the plan's map, 20 ready, 21 valid | Second review, case 1: the host must know when a delayed read is on OUT, and an accepted request must never be lost. One pending request; ready low while it is full. |
| A read asked during CRST..SMP waits | A read asked during any part of a frame waits for its end (DRST included) | One operation at a time makes every interlock hold by construction (sequencer.sv header). |
| valid by CSEL + 150 ns | valid from CSEL + 160 ns | valid changes on the 20 ns clock; 150 ns rounded up. |
| I_col 5-10 uA | 10 uA (IBIAS 10 uA, mirrored 1:1) | Largest current of the budget, for the largest column steps (design review R7). |
| COL at the span bottom ~0.45 V at ss_cold | 0.35 V | The follower's Vgs at 10 uA with body effect is ~1.17 V at ss_cold. The buffer works there (pm and gain at span bottom, ss_cold); see doc/headroom.md. |
| INL by .dc with hold forced | hold forced by a bench source that steps 25 levels of 25 mV in the same transient | The .dc through the whole channel took minutes a corner and stopped short in mismatch samples (doc/failures.md). |
| Benches from an operating point | every channel bench powers up from 0 V (`uic`) and flushes | The channel has no well-posed operating point (latches, floating holds); it failed at ff_hot. |
| default simulator settings | gmin 1e-15 S and reltol 1e-5 in benches with floating hold nodes | The default gmin drains hold at several pA, more than the kit's own leakage (doc/failures.md). |
