# Corner crossings

The five locked corners (tt, ss_cold, ss_hot, ff_hot, ff_hot_lv) sit on the edges of the
specification's box, 3.0 to 3.6 V and -20 to 85 C. They do not cover every combination the box
allows. A slow process can meet the high supply, the two skewed processes can meet the cold, low
supply, and the passives can land on the opposite side from the transistors. We ran the
shortest bench of every block once at six such crossings, outside CI. Every block worked and every
figure met its limit there.

## Crossings

VDDD follows VDD as in the locked corners (1.08 V at 3.0 V, 1.32 V at 3.6 V). A blank res, cap
or hbt cell means the kit's typical model.

| Crossing | Process | VDD | VDDD | Temp | res | cap | hbt | Why |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss | 3.6 V | 1.32 V | -20 C | wcs | wcs | wcs | slow and cold at the high supply |
| sf_cold_lv | sf | 3.0 V | 1.08 V | -20 C | | | | the level shifter's ratioed latch |
| fs_cold_lv | fs | 3.0 V | 1.08 V | -20 C | | | | the level shifter's ratioed latch |
| ss_cold_pbcs | ss | 3.0 V | 1.08 V | -20 C | bcs | bcs | | slow transistors, fast passives |
| ff_hot_pwcs | ff | 3.6 V | 1.32 V | 85 C | wcs | wcs | | fast transistors, slow passives |
| ff_hot_lv_pwcs | ff | 3.0 V | 1.08 V | 85 C | wcs | wcs | | fast transistors, slow passives, low supply |

The design has no HBT, so hbt is left typical where only the passives were crossed.

## Runs

The crossings live in build/crossings.toml, which is never committed. It is a copy of
signoff/lavra-scan.toml with the six `[[corner]]` entries above appended. Its `include` still
names the locked limits (signoff/lavra-scan.limits.toml), and `signoff validate` accepted it.
Adding these corners to signoff/lavra-scan.toml itself would run every locked row there in CI.

Every run was on the schematic at commit 906c3e3 (no extracted core), after
`make netlists rtl`, on 2026-12-23. Each bench ran once at all six crossings:

```
signoff sim build/crossings.toml BENCH --corner sf_cold_lv,fs_cold_lv,ss_cold_hv,ss_cold_pbcs,ff_hot_pwcs,ff_hot_lv_pwcs --samples 0 -j 3 --out build/x/BENCH
```

| Bench | Block | Started (UTC) | Wall time, six crossings on 3 workers | One crossing |
|---|---|---|---|---|
| lvlsh | level shifter | 00:17:31 | 13 s | 5-6 s |
| pm | core | 00:17:54 | 2 s | 1 s or less |
| power | core | 00:17:56 | 3 s | 1 s or less |
| droop | pixel | 00:17:59 | 8 s | 3-4 s |
| lag | pixel | 00:18:07 | 141 s | 60-80 s |
| inl | channel | 00:20:28 | 75 s | 34-37 s |
| settle | channel | 00:21:43 | 183 s | 84-94 s |

No run stopped, and no log holds an error, a warning or 'timestep too small'. The same holds for
the mismatch run below.

## Results

Each figure comes from the run of its bench in the table above. The power row binds at tt only
and the droop row at the 85 C corners, so their figures at the other crossings are shown for
information. hold_span_v is the span the pixel gives from dark to over-lit at that crossing, as
the settle bench prints it (the inl bench printed the same values within 0.1 mV).

| Bench | Figure | Limit | ss_cold_hv | sf_cold_lv | fs_cold_lv | ss_cold_pbcs | ff_hot_pwcs | ff_hot_lv_pwcs |
|---|---|---|---|---|---|---|---|---|
| lvlsh | delay_ns | <= 10 | 2.82 | 3.56 | 3.41 | 4.01 | 3.06 | 4.17 |
| pm | pm_deg | >= 60 | 75.27 | 72.25 | 73.06 | 70.01 | 73.11 | 73.03 |
| power | power_mw | <= 3 (tt) | 1.125 | 0.920 | 0.920 | 0.914 | 1.128 | 0.919 |
| droop | droop_mv | <= 2 (85 C) | 0.001 | 0.001 | 0.001 | 0.002 | 0.003 | 0.001 |
| lag | lag_mv | <= 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| lag | drift_mv | <= 1 | 0.057 | 0.036 | 0.047 | 0.051 | 0.041 | 0.047 |
| settle | settle_ns | <= 150 | 62.73 | 86.58 | 55.84 | 80.74 | 69.90 | 63.33 |
| settle | settle_dark_to_sat_ns | | 44.23 | 86.58 | 38.81 | 80.74 | 47.86 | 45.74 |
| settle | hold_span_v | >= 0.6 | 1.115 | 0.962 | 0.965 | 1.019 | 1.139 | 0.930 |
| inl | inl_pct | <= 1 | 0.136 | 0.162 | 0.176 | 0.185 | 0.119 | 0.167 |

The slowest read is the dark to over-lit step at sf_cold_lv (86.6 ns) and at ss_cold_pbcs
(80.7 ns), both cold at 3.0 V. The lowest phase margin (70.0 deg) and the worst INL (0.185 %
of span, inside the 0.3 % stretch limit too) are both at ss_cold_pbcs.

## Mismatch at ff_hot_lv

ff_hot_lv is a locked corner, so this run used the project's own configuration, with 20
mismatch samples at the default fixed seed:

```
signoff sim signoff/lavra-scan.toml settle --corner ff_hot_lv --samples 20 -j 3 --out build/x/settle_mc_fflv
```

It ran on 2026-12-23 from 00:24:46 UTC and took 583 s (75-96 s a sample). The nominal run at
ff_hot_lv gave settle_ns 59.88 ns.

| Figure over the 20 samples | Value | Sample |
|---|---|---|
| settle_ns, worst | 75.31 ns | 10 |
| settle_ns, median | 60.08 ns | |
| settle_ns, best | 58.40 ns | 3 |
| settle_dark_to_sat_ns, worst | 75.31 ns | 10 |
| hold_span_v, least | 1.016 V | 3 |

All 20 meet the 150 ns limit. The over-range read splits into two groups. In 16 samples it
settles in 41.0 to 43.0 ns, and in four (samples 4, 8, 10 and 12) it takes 64.6 to 75.3 ns and
is then the worst read. We read OUT from the raw file of every sample and of the nominal run.
OUT falls from about 1.14 V to a final 0.25-0.30 V, undershoots that final value 54-62 ns after
the CSEL edge, and creeps back over the rest of the 400 ns window. The undershoot grows as the
final level falls. It is 2.15-2.45 mV in the four slow samples, whose final OUT is the lowest
(0.2497 to 0.2697 V), and 1.62-1.97 mV in the others and the nominal run (0.2705 to 0.3042 V).
Where it goes past the 2 mV band, the read counts until OUT comes back inside it, so the figure
jumps by 22-33 ns. Note that the other 16 samples stay inside the band by only 0.03-0.38 mV, so a
small drop of the over-lit level can move this figure by that step. The final OUT level sits
above the 0.11-0.16 V that the first cut gave here (review of the first cut, F11).

## Not run

The spread bench and the whole channel through the sequencer (typ) were not run at these
crossings. Nothing here is on the extracted core, and no mismatch was run at any crossing other
than ff_hot_lv.
