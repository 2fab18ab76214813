# model bench at the corners and crossings

The model bench measures the blocks at a corner (VCO by band, pump currents of every setting,
filter, noise sources and sensitivities) and runs the loop model, the noise budget, the spread
model and the cold start on those figures. It was run on the release 0.2 circuits after the VCO
bank of commit c50b593 and the filter with R1 of 7.15 k: at tt, ss and ff on the tree of commit
be63454 (runs r1_model_tt, _ss, _ff) and at the four crossings of runs/crossings/ilfd.md on
commit 2ef781f (runs y_model_CROSSING), which differs from be63454 only in the area estimate,
which now counts the logic. Block figures are from the schematic, loop and jitter figures from
the model; random jitter is an estimate from .noise and simulated sensitivities.

## Default pump setting (50 uA, the setting both modes use)

| figure (row) | tt | ss | ff | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| band code | 15 | 7 | 31 | 7 | 31 | 31 | 9 |
| Kvco (GHz/V) | -0.593 | -0.532 | -0.623 | -0.516 | -0.629 | -0.392 | -0.799 |
| Icp up (uA) | 48.73 | 40.61 | 58.78 | 43.28 | 54.06 | 54.73 | 43.70 |
| R1 (kOhm) | 7.118 | 8.517 | 5.950 | 7.816 | 6.484 | 6.383 | 7.939 |
| bw_mhz (1 to 4) | 2.566 | 2.244 | 2.802 | 2.128 | 2.812 | 1.797 | 3.605 |
| peaking_db (at most 3) | 1.76 | 1.52 | 2.13 | 1.68 | 1.98 | 2.70 | 1.24 |
| pm_deg (at least 50) | 61.2 | 63.0 | 58.3 | 62.4 | 59.4 | 55.0 | 61.2 |
| spread_pct, profile_err_pct | 0.5071, 0.0199 | 0.5070, 0.0188 | 0.5073, 0.0209 | 0.5071, 0.0188 | 0.5071, 0.0206 | 0.5078, 0.0198 | 0.5067, 0.0198 |
| rj_ps (at most 15) | 8.97 | 11.35 | 8.42 | 8.11 | 12.19 | 10.39 | 8.53 |
| rj_spread_ps (stretch, at most 70) | 89.1 | 73.0 | 102.4 | 70.7 | 101.9 | 62.9 | 113.9 |
| cpu_s | 172.7 | 167.4 | 176.3 | 148.9 | 144.1 | 147.4 | 152.1 |

Every binding row of the bench holds at the three corners and the four crossings. Before R1 was
lengthened (the release 0.2 filter with R1 of 6.5 k), the same bench at ss_low_passives gave
3.047 dB of peaking and 52.2 deg of margin with Kvco at -0.391 GHz/V (run x_model_ss_low_passives
on commit 894ba0c), over the peaking row; runs/loop/filter-r1-crossings.md gives the change.
start_us is 22.12 us and the area 0.0700 mm2 (stretch, missed) everywhere. The stretch row
random_jitter_spread is listed in signoff/pending (runs/model/stretch-attempts.md).

## Other pump settings (printed, no row)

The modes use only 50 uA, so the rows take that setting. The others are printed for the register
map of release 0.4:

| setting | figure | tt | ss | ff | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|---|
| 25 uA | bw_mhz, peaking_db | 1.34, 2.73 | 1.15, 2.39 | 1.52, 3.25 | 1.12, 2.62 | 1.50, 3.04 | 1.06, 4.07 | 1.68, 1.93 |
| 62.5 uA | bw_mhz, peaking_db | 3.29, 1.53 | 2.89, 1.32 | 3.55, 1.86 | 2.72, 1.45 | 3.59, 1.73 | 2.19, 2.35 | 4.73, 1.10 |

At 25 uA the peaking passes 3 dB at ff and at two crossings, and at 62.5 uA the bandwidth passes
4 MHz at ff with high passives. A register map that offers these settings must say so, or limit
them.

## Cold start on the blocks of the run, ss_cold

On commit 965b8db, where the cold start takes its parameters from the blocks of the same run
(runs/model/cold-start.md), `make crossings -j 1 CROSSING_BENCHES=model CROSSINGS=ss_cold` ran
the model bench once into build/crossings/model/ss_cold. Block figures are from the schematic,
the rest from the model, and random jitter is an estimate.

| figure | ss_cold |
|---|---|
| trim codes tried (divider GHz) | 8 (0.6528), 4 (0.4933), 6 (0.5812), 5 (0.5396) |
| start_trim_code, start_free_ghz, start_trim_step_ghz | 4, 0.4933, 0.0463 |
| start_fast_ghz / start_slow_ghz, start_fmax_ghz | 1.2990 / 0.5938, 0.7144 |
| start_us (at most 30) | 22.12 |
| band code, Kvco (GHz/V) | 7, -0.5158 |
| bw_mhz, peaking_db, pm_deg | 2.127, 1.68, 62.4 |
| rj_ps, rj_spread_ps (estimates) | 8.11, 70.6 |
| start_cpu_s, cpu_s | 89.8, 196.0 |

The code and free rate agree with the ilfd bench's at ss_cold (code 4, 0.4935 GHz). The loop
figures are those of the earlier run above. The other crossings were not run here.
