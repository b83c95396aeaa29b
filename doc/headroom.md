# Headroom chain at tt and ss_cold

Measured on the schematic, 2026-12-22, by `signoff sim signoff/lavra-scan.toml inl --corner C
--samples 0` (hold, COL and OUT at the top and bottom of the 0.6 V span below pixel 0's own dark
level, after a real frame; over-lit hold = dark minus hold_span_v) and `signoff sim
signoff/lavra-scan.toml droop --corner C` (pd_min_v: PD of an over-lit pixel at the
anti-blooming clamp, VAB = 1.2 V). The plan's figures (architecture: operating point and
headroom) are beside them.

| Node | tt (3.3 V, 27 C) | ss_cold (3.0 V, -20 C) | plan at ss_cold |
|---|---|---|---|
| hold, span top (dark) | 2.363 V | 1.998 V | ~2.0 V |
| hold, span bottom | 1.763 V | 1.398 V | ~1.4 V |
| hold, over-lit | 1.208 V | 1.032 V | - |
| COL, span top | 1.178 V | 0.832 V | ~1.05 V |
| COL, span bottom | 0.689 V | 0.352 V | ~0.45 V |
| OUT, span top | 1.176 V | 0.830 V | = COL |
| OUT, span bottom | 0.687 V | 0.349 V | = COL |
| PD, over-lit (clamp) | 0.439 V | 0.372 V | 0.2-0.3 V |
| hold span the pixel gives (dark to over-lit) | 1.155 V | 0.965 V | >= 0.6 V |
| chain gain, hold to OUT | 0.815 | 0.801 | ~0.8-0.9 |
| INL over the span | 0.133 % | 0.177 % | <= 1 % |

COL sits about 0.1 V lower than planned at ss_cold: the follower's Vgs at 10 uA (the column
source's current) with body effect is ~1.17 V there, not 0.96 V. The buffer and the column
source still work at 0.35 V (pm at span bottom 76 deg, open-loop gain >= 65.6 dB; pm bench,
ss_cold), and the span, INL and settling rows hold at every corner (README, results).
