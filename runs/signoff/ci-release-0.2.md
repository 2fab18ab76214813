# CI run of release 0.2

`.ci/run` on a clean clone of commit ed8f2da with an empty HOME and CI=true, with a read-only copy
of shared/ beside it, on the eight-core machine with nothing else running. It took 2875 s (47.9
minutes of wall time). It ran the unit tests (all passed), the RTL tests (tests/rtl/run.sh: lint,
Verilator seeds 1 to 4 and Icarus, 0 failures), `signoff run signoff/hazel.toml` and would have
printed signoff/pending.

The verdict was SIGNOFF FAIL, on the faults check alone:

- lock passed; spec was OPEN, with 35 of 39 items passed and the four failures (random_jitter
  and the three flow rows) on the pending list.
- faults: ilfd_trim_reversed and filter_swap were caught. band_search_sign was not counted as
  caught, because tests/rtl/logic.sh exited 1 whenever the bench reported failed checks, and
  signoff takes a bench that exits non-zero as a run with no value, not as a failed row. The
  patched bench did report failures = 50.

The script was changed after this run so that a bench that ran exits 0 and its figure carries
the failed checks (commit "Logic bench: exit 0 when the bench ran", doc/failures/
logic-bench-exit-code.md). The patched and the clean bench were then run by hand (failures = 50
and 0, both exit 0). `signoff run signoff/hazel.toml --only faults` was started on a clean clone of
that commit. Its band_search_sign run (logic_bench alone on the patched copy) ended with "fail
logic_bench: 50 (at most 0) at tt", so the row now fails rather than giving no value. The run was
stopped before the rest finished, because with no spec results to start from it reran the whole
specification two runs at a time. The whole of .ci/run was not run again after the change.

## Figures

Every figure is from the schematic, except the loop figures of the model bench and
loop.agree_pct, which come from the loop model fed by block simulations of the schematic at the
corner. The README's results table lists them by row.

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| vco | cover_low_ghz, cover_high_ghz, overlap_pct | 0.5211, 1.4734, 692.3 | 0.4242, 1.2315, 422.3 | 0.6877, 1.8447, 1020.7 |
| vco | kvco_ghz_per_v | -0.5995 | -0.5184 | -0.6354 |
| vco_drift | drift_margin_mv | 420.4 | 370.9 | 394.7 |
| supply | tie_pp_ps, duty_pct | 9.90, 49.10 | 11.86, 49.26 | 12.80, 49.29 |
| ilfd | free_ghz | 0.4872 | 0.4861 | 0.4959 |
| ilfd | lock range at -40 C and 125 C, boost range | below 0.45 to above 1.60 | below 0.45 to above 1.60 | below 0.45 to above 1.60 |
| ilfd | drift range (stretch) | below 0.45 to above 1.60 | below 0.45 to 1.1625 | below 0.45 to above 1.60 |
| mmd | fmax_ghz, duty_pct | above 1.68, 50.39 | 1.405, 50.33 | above 1.68, 50.22 |
| pump | spur_dbc, mismatch_pct, filter_leak_pa | -74.31, 0.109, 12.36 | -69.49, 0.206, 12.33 | -77.72, 0.175, 12.37 |
| pfd_reset | held_mv | 0 | 0.0002 | 0 |
| model | bw_mhz, peaking_db, pm_deg | 2.2891, 1.4305, 65.31 | 2.6051, 1.0534, 66.15 | 2.1795, 1.8955, 62.11 |
| model | spread_pct, profile_err_pct | 0.5066, 0.0188 | 0.5066, 0.0184 | 0.5068, 0.0196 |
| loop | start_err_ps, lock_err_ps, agree_pct | 1423.5, 56.2, 6.49 | 1427.2, 67.8, 9.17 | 1435.3, 29.1, 6.98 |
| loop | power_mw | 4.026 | 3.328 | 4.815 |
| logic | failures, reset_unknown | 0, 0 | | |

Mismatch samples at tt (five fixed seeds): ref_spur -74.30, -72.72, -74.69, -68.75, -73.37 dBc;
pump_mismatch 0.834, 1.689, 3.295, 0.825, 2.086%; the divide-by-2 divides from below 0.45 to
above 1.60 GHz in every sample.

## CPU time

Read by `make cpu-record` (benches/cpu_time.py) from the run's own logs under
build/signoff/hazel/ of the clone: each command bench's cpu_s line (its own CPU time and that of
every simulation it ran), and for the pfd_reset deck ngspice's elapsed time, which stands for CPU
time because the run is one single-threaded process. Up to eight runs went side by side.

| run | CPU s | CPU min |
|---|---|---|
| faults/band_search_sign/run/spec/logic/tt | 44.4 | 0.74 |
| faults/filter_swap/run/spec/model/ff | 114.0 | 1.90 |
| faults/filter_swap/run/spec/model/ss | 92.2 | 1.54 |
| faults/filter_swap/run/spec/model/tt | 96.1 | 1.60 |
| faults/ilfd_trim_reversed/run/spec/ilfd/ff | 27.4 | 0.46 |
| faults/ilfd_trim_reversed/run/spec/ilfd/ss | 81.9 | 1.36 |
| faults/ilfd_trim_reversed/run/spec/ilfd/tt | 24.3 | 0.41 |
| spec/ilfd/ff | 31.5 | 0.53 |
| spec/ilfd/ff_temp_-40 | 40.3 | 0.67 |
| spec/ilfd/ff_temp_125 | 36.0 | 0.60 |
| spec/ilfd/ss | 49.1 | 0.82 |
| spec/ilfd/ss_temp_-40 | 53.6 | 0.89 |
| spec/ilfd/ss_temp_125 | 57.6 | 0.96 |
| spec/ilfd/tt | 25.8 | 0.43 |
| spec/ilfd/tt_sample_1 | 31.7 | 0.53 |
| spec/ilfd/tt_sample_2 | 55.3 | 0.92 |
| spec/ilfd/tt_sample_3 | 33.0 | 0.55 |
| spec/ilfd/tt_sample_4 | 30.3 | 0.51 |
| spec/ilfd/tt_sample_5 | 43.5 | 0.72 |
| spec/ilfd/tt_temp_-40 | 39.8 | 0.66 |
| spec/ilfd/tt_temp_125 | 35.5 | 0.59 |
| spec/logic/tt | 60.0 | 1.00 |
| spec/loop/ff | 1979.8 | 33.00 |
| spec/loop/ss | 1697.6 | 28.29 |
| spec/loop/tt | 1763.6 | 29.39 |
| spec/mmd/ff | 236.4 | 3.94 |
| spec/mmd/ss | 586.5 | 9.78 |
| spec/mmd/tt | 193.8 | 3.23 |
| spec/model/ff | 147.9 | 2.47 |
| spec/model/ss | 137.9 | 2.30 |
| spec/model/tt | 143.7 | 2.40 |
| spec/pfd_reset/ff | 21.8 | 0.36 |
| spec/pfd_reset/ss | 21.6 | 0.36 |
| spec/pfd_reset/tt | 25.6 | 0.43 |
| spec/pump/ff | 112.0 | 1.87 |
| spec/pump/ss | 97.0 | 1.62 |
| spec/pump/tt | 104.3 | 1.74 |
| spec/pump/tt_sample_1 | 118.8 | 1.98 |
| spec/pump/tt_sample_2 | 118.3 | 1.97 |
| spec/pump/tt_sample_3 | 124.0 | 2.07 |
| spec/pump/tt_sample_4 | 126.8 | 2.11 |
| spec/pump/tt_sample_5 | 127.5 | 2.12 |
| spec/supply/ff | 417.0 | 6.95 |
| spec/supply/ss | 402.5 | 6.71 |
| spec/supply/tt | 385.5 | 6.42 |
| spec/vco/ff | 298.2 | 4.97 |
| spec/vco/ss | 278.1 | 4.64 |
| spec/vco/tt | 278.8 | 4.65 |
| spec/vco_drift/ff | 122.4 | 2.04 |
| spec/vco_drift/ss | 125.5 | 2.09 |
| spec/vco_drift/tt | 139.2 | 2.32 |
| total, 51 runs | 11435.5 | 190.59 |

Outside signoff, the RTL tests (`make rtl`) took about 2.1 CPU-minutes and the virtual
environment and unit tests about 0.8 when timed by hand on this machine, so the whole of CI came
to about 194 CPU-minutes.

| bench | runs in CI | CPU-minutes |
|---|---|---|
| loop | 3 | 90.7 |
| supply | 3 | 20.1 |
| mmd | 3 | 16.9 |
| pump | 8 | 15.5 |
| vco | 3 | 14.3 |
| model | 3, and 3 for the fault filter_swap | 12.2 |
| ilfd | 14, and 3 for the fault ilfd_trim_reversed | 11.6 |
| vco_drift | 3 | 6.5 |
| logic | 1, and 1 for the fault band_search_sign | 1.7 |
| pfd_reset | 3 | 1.1 |

The whole of CI is over its 180 CPU-minute budget, and the loop bench is over the 25-minute cap
at every corner (28.3 to 33.0); both stand in signoff/pending (ci_cpu_budget, loop_run_time).
Every other run is under 10 CPU-minutes, within a third of its 30-minute guard. The loop's guard
is 75 minutes.
