# CI run of release 0.1

`.ci/run` on a clean clone of commit 18dfd4c with an empty HOME, on the eight-core machine, on
2026-12-21 from 00:01 to 00:49 (48 minutes). It ran the unit tests (130 passed), the RTL test
(Verilator seeds 1 to 4 and Icarus, 0 failures), `signoff run signoff/hazel.toml` and printed
signoff/pending. The verdict was SIGNOFF OPEN: the spec check failed only on rows in the pending
list, and the faults check passed (ilfd_trim_reversed fails ilfd_free_rate). The lock check was
not applicable in the clone, which has no copy of the shared lock beside it.

All figures are from the schematic. The per-corner figures below are those the benches printed
in that run (build/signoff/hazel/spec/BENCH/CORNER/command.log of the clone).

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| vco | cover_low_ghz, cover_high_ghz | 0.5218, 1.4739 | 0.4246, 1.2312 | 0.6881, 1.8438 |
| vco | overlap_pct | 690.7 | 421.4 | 1022.4 |
| vco | band_code, lock_vctl_v, kvco_ghz_per_v | 8, 0.9311, -0.5984 | 3, 0.8734, -0.5192 | 23, 0.9528, -0.6352 |
| vco_drift | drift_margin_mv | 419.5 | 369.5 | 394.0 |
| supply | tie_pp_ps, duty_pct | 9.90, 49.10 | 11.84, 49.26 | 12.75, 49.29 |
| ilfd | trim_code, free_ghz | 8, 0.4871 | 6, 0.4851 | 11, 0.4958 |
| ilfd | lock_low_ghz to lock_high_ghz (27 C, -40 C, 125 C) | 0.45 to 1.60 at each | 0.45 to 1.60 at each | 0.45 to 1.60 at each |
| ilfd | drift_low_ghz to drift_high_ghz | 0.45 to 1.60 | 0.45 to 1.2156 | 0.45 to 1.60 |
| ilfd | boost_low_ghz to boost_high_ghz | 0.45 to 1.60 | 0.45 to 1.60 | 0.45 to 1.60 |
| mmd | fmax_ghz, duty_pct | 1.68, 50.39 | 1.44, 50.33 | 1.68, 50.22 |
| pump | spur_dbc, mismatch_pct, offset_ps | -68.42, 0.109, -0.572 | -68.59, 0.206, 11.716 | -69.15, 0.175, 3.997 |
| pump | filter_leak_pa | 12.36 | 12.33 | 12.37 |
| pfd_reset | held_mv, open_mv | 0, 541.3 | 0.0002, 512.2 | 0, 523.6 |
| loop | trim_code, band_code, vctl_preset_v | 8, 9, 0.9004 | 6, 3, 0.8733 | 11, 23, 0.9528 |
| loop | start_err_ps, lock_err_ps, drift_ps_per_cycle | 2984.6, 23.7, 0.472 | 2993.5, 40.4, 0.502 | 2973.3, 14.5, -0.034 |
| loop | power_mw | 4.026 | 3.328 | 4.815 |

Mismatch samples at tt (five fixed seeds):

| bench | figure | samples 1 to 5 |
|---|---|---|
| pump | mismatch_pct | 0.834, 1.689, 3.296, 0.826, 2.088 |
| pump | spur_dbc | -73.67, -71.67, -74.27, -68.51, -71.96 |
| pump | offset_ps | 13.037, 16.868, 23.203, 12.327, -1.910 |
| ilfd | trim_code, free_ghz | 9, 0.4975; 3, 0.4677; 10, 0.4888; 5, 0.4550; 4, 0.4811 |
| ilfd | lock range | 0.45 to 1.60 in every sample |

The ilfd sweeps run from 1.0 GHz out to 0.45 and 1.60 GHz, so a lock or boost edge of 0.45 or
1.60 GHz is the end of the swept span, and the divider's own edge lies further out.
