# VCO repairs: bench runs

We ran `signoff sim signoff/hazel.toml BENCH --corner CORNER --samples 0` on the schematic, each in a clean copy of the commit named, with two runs at a time on the shared eight-core machine (load average 5 to 7). cpu_s is the figure each bench printed. It moves by 10 to 20% with the machine's load, so the comparisons below are between runs that went side by side, and the time points (lines of every waveform the bench wrote) are given where they settle a question.

## Shared cascode bias

One cascode bias in the replica now serves the three stages (commit d61738a), in place of a copy in every stage and one in the replica. The figures are unchanged within the bench's resolution.

| commit | corner | cpu_s | time points | cover_low_ghz | cover_high_ghz | overlap_pct | kvco_ghz_per_v |
|---|---|---|---|---|---|---|---|
| eded04d (before) | tt | 194.8 | 34 699 | 0.5211 | 1.4734 | 692.3 | -0.5995 |
| d61738a (shared bias) | tt | 151.8 | 34 696 | 0.5214 | 1.4735 | 691.9 | -0.5990 |

The two runs went side by side. The same time points cost 22% less CPU.

## Final figures

Commit cb185bf. The vco bench prints the new figures loaded_low_ghz and loaded_high_ghz (the bank's slow end at vdd - 0.45 V and fast end at 0.45 V, with 10 fF more to vss on each of the six ring nodes) and the two replica amplifier tails.

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| cover_low_ghz | at most 0.90 | 0.6068 | 0.4960 | 0.8004 |
| cover_high_ghz | at least 1.10 | 1.6862 | 1.4184 | 2.0742 |
| overlap_pct | at least 25 | 1214 | 844.7 | 1409.7 |
| step_pct | at most 4 (own) | 2.93 | 3.35 | 2.87 |
| loaded_low_ghz | at most 0.90 (own) | 0.5512 | 0.4552 | 0.7201 |
| loaded_high_ghz | at least 1.10 (own) | 1.3693 | 1.1640 | 1.6687 |
| kvco_ghz_per_v | -0.75 to -0.35 (own) | -0.5887 | -0.5252 | -0.6215 |
| f16_ghz | | 0.9891 | 0.8051 | 1.2708 |
| band_code | | 15 | 7 | 31 |
| lock_vctl_v | | 0.9255 | 0.8771 | 1.0028 |
| ota_tail_ua | | 38.98 | 40.75 | 39.80 |
| bias_tail_ua | | 5.52 | 5.81 | 5.64 |
| cpu_s | at most 300 | 170.6 | 166.2 | 131.8 |

A second pair of runs at tt, eded04d and cb185bf side by side, took 150.1 s (34 699 time points) and 138.1 s (35 309 time points, of which about 600 are the two loaded runs).

Every row of the vco bench is met at every corner. At ff the search picks band 31, the slowest, and locks at 1.003 V. An extracted ring runs slower than the schematic, which moves ff towards faster bands, so we kept the margin at the fast end at ss (6% over 1.10 GHz with the extra load) rather than at the slow end at ff.

## Drift and supply

Commit cb185bf.

| bench | figure | row | tt | ss | ff |
|---|---|---|---|---|---|
| vco_drift | drift_margin_mv | at least 0 (own) | 388.1 | 380.3 | 360.0 |
| vco_drift | cpu_s | at most 150 | 55.3 | 60.6 | 78.6 |
| supply | tie_pp_ps | at most 20 | not run | 12.02 | not run |
| supply | duty_pct | 45 to 55 | not run | 49.43 | not run |
| supply | cpu_s | | not run | 176.8 | not run |

Before the repairs vco_drift gave 370.9 mV and supply 11.86 ps and 49.26% at ss. Side by side at ss, vco_drift of eded04d took 60.3 s (14 357 time points) and the same bench with the sizing of cb185bf 55.1 s (14 130 time points). The searches and lock runs are now sized for the narrower bank (bank ratio 1.9, largest period step 4%), and the first search and lock runs for 1.4 and 1.1 GHz, since the new bank runs code 16 at vmid at up to 1.27 GHz (ff, -40 C) and the picked band stays within about 10% of 1.0 GHz at the other temperature end.

## Loop model

The model bench on commit cb185bf measured the new VCO and gave these loop figures at 50 uA. The release 0.2 figures are those of the CI record.

| figure | tt | ss | ff | release 0.2 (tt, ss, ff) |
|---|---|---|---|---|
| band_code | 15 | 7 | 31 | 8, 3, 23 |
| kvco_ghz_per_v | -0.5888 | -0.5250 | -0.6204 | -0.5995, -0.5184, -0.6354 |
| bw_mhz | 2.3045 | 2.6402 | 2.1290 | 2.289, 2.605, 2.180 |
| peaking_db | 1.42 | 1.05 | 1.93 | 1.43, 1.05, 1.90 |
| pm_deg | 65.3 | 66.1 | 61.9 | 65.3, 66.2, 62.1 |
| cpu_s | 56.1 | 61.0 | 62.9 | |

The pump and loop benches were not run.
