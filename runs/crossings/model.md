# model bench at the crossings

The model bench measures the blocks at the crossing (VCO by band, pump currents of every setting,
filter, noise sources and sensitivities, the divide-by-2's free rate by code) and runs the loop
model, the noise budget, the spread model and the cold start on those figures. It was run once at
each of the four crossings of runs/crossings/trim_top.md on commit cb943ee, through
`make -j 4 -k crossings` (command in runs/crossings/run-time.md), for example
`signoff sim benches/crossings.toml model --corner ss_cold --samples 0 -j 1 --out build/crossings/model/ss_cold`.
The four runs went side by side on the shared machine. Block figures are from the schematic, loop
and jitter figures from the model, and random jitter is an estimate from .noise and simulated
sensitivities.

## Default pump setting (50 uA)

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| band code, lock_vctl_v | 6, 0.9089 | 31, 0.9003 | 31, 0.9242 | 9, 0.9475 |
| Kvco (GHz/V) | -0.5100 | -0.6254 | -0.3887 | -0.7933 |
| Icp up, down (uA) | 43.28, 43.26 | 54.06, 54.09 | 54.73, 54.70 | 43.70, 43.63 |
| R1 (kOhm), C1 (pF), C2 (pF) | 7.816, 53.33, 1.925 | 6.484, 42.07, 1.519 | 6.383, 42.07, 1.519 | 7.939, 53.33, 1.924 |
| bw_mhz (loop_bandwidth_low and _high, 1 to 4) | 2.102 | 2.795 | 1.787 | 3.574 |
| peaking_db (loop_peaking, at most 3) | 1.69 | 1.99 | 2.71 | 1.24 |
| pm_deg (phase_margin, at least 50) | 62.4 | 59.3 | 54.9 | 61.3 |
| spread_pct (spread_depth_low and _high, 0.45 to 0.55) | 0.5071 | 0.5072 | 0.5078 | 0.5067 |
| profile_err_pct (spread_profile_error, at most 0.05) | 0.0188 | 0.0206 | 0.0198 | 0.0198 |
| rj_ps (random_jitter, at most 15, estimate) | 8.53 | 12.29 | 10.33 | 8.53 |
| rj_ring_ps, rj_bias_total_ps | 4.94, 6.75 | 9.94, 6.97 | 7.35, 7.09 | 5.17, 6.49 |
| rj_spread_ps (random_jitter_spread, stretch, at most 70) | 69.9 | 101.3, missed | 62.5 | 113.1, missed |
| start_us (cold_start, stretch, at most 30) | 27.8 | 27.8 | none, cal_fail | none, cal_fail |
| area_mm2 (area_estimate, stretch, at most 0.05) | 0.0708, missed | 0.0708, missed | 0.0708, missed | 0.0708, missed |
| cpu_s (of which the cold start) | 202.2 (113.6) | 201.4 (112.7) | 231.3 (129.1) | 222.5 (117.8) |

Every binding row of the bench is met at the four crossings. The loop figures are within 2% of
release 0.2's at every crossing (bandwidth 2.128, 2.812, 1.797 and 3.605 MHz then), and the least
room is again the peaking at ss_low_passives, 2.71 dB against 3. random_jitter_spread and
area_estimate are the stretch rows that signoff/pending already lists.

## Cold start

The cold start now runs the logic's searches on the divide-by-2 and the VCO measured in the same
run (runs/model/cold-start.md).

| figure | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| trim codes tried (divider GHz) | 16 (0.6165), 8 (0.5101), 4 (0.4377), 6 (0.4764), 7 (0.4946) | 16 (0.4649), 24 (0.5466), 20 (0.5070), 18 (0.4862), 19 (0.4965) | 16 (0.7886), 8 (0.6864), 4 (0.6231), 2 (0.5878), 1 (0.5691), 0 (0.5497) | 16 (0.3292), 24 (0.3913), 28 (0.4219), 30 (0.4372), 31 (0.4448) |
| start_trim_code, start_free_ghz | 7, 0.4946 | 19, 0.4965 | 0, none | 31, none |
| attempts, cal_fail | 1, 0 | 1, 0 | 3, 1 | 3, 1 |
| start_us | 27.8 | 27.8 | no lock after 60 us | no lock after 60 us |

At ss_low_passives and ff_high_passives the trim search runs to the end of the 5-bit trim, the
verifying count falls outside the logic's window, and after three attempts the logic ends in
cal_fail, so the part never locks. The bench prints no start_us there, and signoff reports
cold_start as not measured. This is the same shortfall of the trim range as in
runs/crossings/trim_top.md, seen through the logic: code 0 runs 12% over 0.49 GHz at
ss_low_passives and code 31 9% under it at ff_high_passives.

Where the part starts, it locks in 27.8 us against 30. Release 0.2's 22.12 us came from the fixed
table of tests/cases/model_corners.txt and not from the blocks of the run.

## Other pump settings (printed, no row)

| setting | figure | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|
| 25 uA | bw_mhz, peaking_db, pm_deg | 1.11, 2.64, 56.2 | 1.49, 3.05, 52.3 | 1.05, 4.09, 44.5 | 1.67, 1.94, 61.4 |
| 37.5 uA | bw_mhz, peaking_db, pm_deg | 1.58, 2.04, 60.8 | 2.11, 2.38, 57.3 | 1.41, 3.23, 50.9 | 2.55, 1.49, 62.6 |
| 62.5 uA | bw_mhz, peaking_db, pm_deg | 2.68, 1.46, 62.4 | 3.56, 1.73, 59.8 | 2.18, 2.36, 57.4 | 4.69, 1.10, 58.9 |
| spread on, 50 uA | bw_mhz, peaking_db, pm_deg | 2.11, 1.69, 62.4 | 2.80, 1.98, 59.3 | 1.79, 2.70, 55.0 | 3.59, 1.24, 61.2 |

At 25 uA the peaking passes 3 dB at ff_hot_low and ss_low_passives, and the phase margin falls
under 50 deg at ss_low_passives. At 37.5 uA the peaking passes 3 dB at ss_low_passives. At
62.5 uA the bandwidth passes 4 MHz at ff_high_passives. Of the four settings only 50 uA holds
every loop row at the four crossings.
