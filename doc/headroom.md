# Headroom chain at tt and ss_cold

The chain from the hold node to OUT must stay in range over the 0.6 V span below the pixel's own
dark level. The figures below are on the schematic, from `signoff sim signoff/lavra-scan.toml inl
--corner C --samples 0` (hold, COL and OUT at the span's top and bottom after a real frame with the
flushed reset; over-lit hold = dark minus hold_span_v) and `signoff sim signoff/lavra-scan.toml
droop --corner C --samples 0` (pd_min_v, the PD of an over-lit pixel at the anti-blooming clamp,
VAB = 1.2 V), both run on 2026-12-23 with the column sink at 5 uA and the select on the
follower's drain. The plan's figures (architecture: operating point and headroom) are beside them.

| Node | tt (3.3 V, 27 C) | ss_cold (3.0 V, -20 C) | plan at ss_cold |
|---|---|---|---|
| hold, span top (dark) | 2.295 V | 1.943 V | ~2.0 V |
| hold, span bottom | 1.695 V | 1.343 V | ~1.4 V |
| hold, over-lit | 1.210 V | 1.033 V | - |
| COL, span top | 1.201 V | 0.856 V | ~1.05 V |
| COL, span bottom | 0.710 V | 0.374 V | ~0.45 V |
| OUT, span top | 1.198 V | 0.854 V | = COL |
| OUT, span bottom | 0.708 V | 0.372 V | = COL |
| PD, over-lit (clamp) | 0.439 V | 0.373 V | 0.2-0.3 V |
| hold span the pixel gives (dark to over-lit) | 1.085 V | 0.910 V | >= 0.6 V |
| chain gain, hold to OUT | 0.818 | 0.804 | ~0.8-0.9 |
| INL over the span | 0.152 % | 0.184 % | <= 1 % |

The flushed reset starts every soft reset from VAB, so the dark level sits ~55 mV lower than the
first cut's soft reset from above, and the span at ss_cold is 0.910 V where it was 0.965 V.
COL sits ~0.08 V below the plan at ss_cold: the follower's Vgs with body effect is larger than
planned there. The buffer and the column sink still work at 0.37 V (pm at span bottom 75 deg,
open-loop gain at least 67 dB; pm bench, ss_cold).
