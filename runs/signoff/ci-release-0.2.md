# CI runs of release 0.2

## The crossing repairs, commit 7d03740

`.ci/run` on a clean clone of commit 7d03740 with an empty HOME and CI=true, with a read-only copy
of shared/ beside it, on the eight-core machine with nothing else running, took 33.2 minutes of
wall time (140.7 CPU-minutes of user time by `time`). It ran the unit tests (376, all passed), the
RTL tests (tests/rtl/run.sh: lint, Verilator seeds 1 to 4 and Icarus, 0 failures),
`signoff run signoff/hazel.toml` and printed signoff/pending.

The verdict was SIGNOFF OPEN (exit 0):
- lock passed.
- spec was OPEN, with 49 of 52 items passed. The three failures are the flow rows on the pending
  list (release 0.4).
- faults passed, 3 of 3: ilfd_trim_reversed, filter_swap and band_search_sign were each caught.

The README's results table gives every row at tt, ss and ff from this run. The loop gave 30.7,
69.2 and 7.1 ps (lock_err_ps), 3.47, 5.08 and 3.88% (agree_pct) and 6.286, 5.141 and 7.538 mW.

### CPU time

Read by `make cpu-record` (benches/cpu_time.py) from the run's own logs under build/signoff/hazel/
of the clone: each command bench's cpu_s line, and for the pfd_reset deck ngspice's elapsed time,
which stands for CPU time because the run is one single-threaded process. Up to eight runs went
side by side, so these are the figures of a loaded machine.

| run | CPU s | CPU min |
|---|---|---|
| faults/band_search_sign/run/spec/logic/tt | 135.5 | 2.26 |
| faults/filter_swap/run/spec/model/ff | 111.3 | 1.85 |
| faults/filter_swap/run/spec/model/ss | 110.3 | 1.84 |
| faults/filter_swap/run/spec/model/tt | 115.4 | 1.92 |
| faults/ilfd_trim_reversed/run/spec/ilfd/ff | 40.9 | 0.68 |
| faults/ilfd_trim_reversed/run/spec/ilfd/ss | 532.2 | 8.87 |
| faults/ilfd_trim_reversed/run/spec/ilfd/tt | 44.7 | 0.74 |
| spec/ilfd/ff | 41.2 | 0.69 |
| spec/ilfd/ff_temp_-40 | 44.0 | 0.73 |
| spec/ilfd/ff_temp_125 | 41.2 | 0.69 |
| spec/ilfd/ss | 66.5 | 1.11 |
| spec/ilfd/ss_temp_-40 | 60.2 | 1.00 |
| spec/ilfd/ss_temp_125 | 68.2 | 1.14 |
| spec/ilfd/tt | 37.4 | 0.62 |
| spec/ilfd/tt_sample_1 | 40.3 | 0.67 |
| spec/ilfd/tt_sample_2 | 38.5 | 0.64 |
| spec/ilfd/tt_sample_3 | 41.4 | 0.69 |
| spec/ilfd/tt_sample_4 | 39.8 | 0.66 |
| spec/ilfd/tt_sample_5 | 41.3 | 0.69 |
| spec/ilfd/tt_temp_-40 | 48.6 | 0.81 |
| spec/ilfd/tt_temp_125 | 42.4 | 0.71 |
| spec/logic/tt | 130.6 | 2.18 |
| spec/loop/ff | 914.9 | 15.25 |
| spec/loop/ss | 768.0 | 12.80 |
| spec/loop/tt | 844.9 | 14.08 |
| spec/mmd/ff | 164.9 | 2.75 |
| spec/mmd/ss | 326.2 | 5.44 |
| spec/mmd/tt | 162.4 | 2.71 |
| spec/model/ff | 132.4 | 2.21 |
| spec/model/ss | 137.4 | 2.29 |
| spec/model/tt | 133.8 | 2.23 |
| spec/pfd_reset/ff | 11.7 | 0.20 |
| spec/pfd_reset/ss | 11.9 | 0.20 |
| spec/pfd_reset/tt | 11.4 | 0.19 |
| spec/pump/ff | 52.8 | 0.88 |
| spec/pump/ss | 49.9 | 0.83 |
| spec/pump/tt | 49.2 | 0.82 |
| spec/pump/tt_sample_1 | 51.2 | 0.85 |
| spec/pump/tt_sample_2 | 54.9 | 0.91 |
| spec/pump/tt_sample_3 | 58.7 | 0.98 |
| spec/pump/tt_sample_4 | 58.4 | 0.97 |
| spec/pump/tt_sample_5 | 57.8 | 0.96 |
| spec/supply/ff | 165.6 | 2.76 |
| spec/supply/ss | 157.9 | 2.63 |
| spec/supply/tt | 157.2 | 2.62 |
| spec/trim_top/ff | 465.6 | 7.76 |
| spec/trim_top/ss | 413.3 | 6.89 |
| spec/trim_top/tt | 449.8 | 7.50 |
| spec/vco/ff | 140.5 | 2.34 |
| spec/vco/ss | 135.4 | 2.26 |
| spec/vco/tt | 141.6 | 2.36 |
| spec/vco_drift/ff | 61.9 | 1.03 |
| spec/vco_drift/ss | 63.9 | 1.06 |
| spec/vco_drift/tt | 71.1 | 1.18 |
| total, 54 runs | 8348.6 | 139.14 |

| bench | runs in CI | CPU-minutes | largest run |
|---|---|---|---|
| loop | 3 | 42.1 | 15.2 |
| trim_top | 3 | 22.1 | 7.8 |
| ilfd | 14, and 3 for the fault ilfd_trim_reversed | 21.1 | 8.9 |
| mmd | 3 | 10.9 | 5.4 |
| model | 3, and 3 for the fault filter_swap | 12.3 | 2.3 |
| supply | 3 | 8.0 | 2.8 |
| pump | 8 | 7.2 | 1.0 |
| vco | 3 | 7.0 | 2.4 |
| logic | 1, and 1 for the fault band_search_sign | 4.5 | 2.3 |
| vco_drift | 3 | 3.3 | 1.2 |
| pfd_reset | 3 | 0.6 | 0.2 |

signoff took 139.1 CPU-minutes with the faults, and no run took more than 15.2 (the loop at ff).
With `make unit rtl` (about 3.1 CPU-minutes) and the virtual environment's install, the whole of
CI comes to about 142 CPU-minutes, under the 180 of the budget. trim_top grew from 3.4 to 4.1
CPU-minutes a corner to 6.9 to 7.8 with the 160 ns wait after each code change, and the fault
ilfd_trim_reversed at ss took 8.9 CPU-minutes, where the reversed trim runs the ilfd bench's
search to the slow end.

### The run before it, commit 344f9e3

The same check on commit 344f9e3 (30.3 minutes) ended SIGNOFF FAIL on errors of the loop bench at
ss alone: its open run before the closed one was too short for the MMD's retimed start, with two
divider edges where it needs three (doc/failures/loop-preset-run-mmd-start.md). Every other row
was met or pending, and the faults were caught. The open run was lengthened to 4.5 reference
periods in commit 5761868; the loop bench run alone at ss on that commit gave 69.2 ps, as above.

## The release 0.2 repairs, commit da3d80e

`.ci/run` on a clean clone of commit da3d80e with an empty HOME and CI=true, with a read-only copy
of shared/ beside it, on the eight-core machine with nothing else running. It took about 34
minutes of wall time. It ran the unit tests (361, all passed), the RTL tests (tests/rtl/run.sh:
lint, Verilator seeds 1 to 4 and Icarus, 0 failures), `signoff run signoff/hazel.toml` and
printed signoff/pending.

The verdict was SIGNOFF OPEN (exit 0):
- lock passed.
- spec was OPEN, with 48 of 52 items passed. The four failures are on the pending list: the three
  flow rows (release 0.4) and enable_runts at ss (one pulse of the divider's first start reaches
  the MMD through its clock gate's power-up state, runs/top/trim-search.md).
- faults passed, 3 of 3: ilfd_trim_reversed, filter_swap and band_search_sign were each caught.

### Figures

The README's results table gives every row at tt, ss and ff from this run, with its bench and
whether it comes from the schematic or the model. The loop's figures by corner were 26.7, 74.1
and 12.5 ps (lock_err_ps), 3.16, 4.70 and 3.29% (agree_pct) and 6.266, 5.123 and 7.504 mW.

### Earlier CI runs of this release

- Commit ed8f2da (47.9 minutes): SIGNOFF FAIL on the band_search_sign fault alone, because the
  logic bench exited 1 when it reported failures (doc/failures/logic-bench-exit-code.md). About
  194 CPU-minutes, 90.7 of them the loop bench at 20 ps steps.
- Commit 7dcd54c, after the block repairs (about 46 minutes): SIGNOFF FAIL on lock_all at ss,
  104.0 ps against 100, with every fault caught and 168.0 CPU-minutes in signoff. The filter's C1
  was then cut from 68.2 to 47.6 pF (doc/failures/loop_filter-zero-tail-ss.md).

### CPU time

Read by `make cpu-record` (benches/cpu_time.py) from the run's own logs under
build/signoff/hazel/ of the clone: each command bench's cpu_s line (its own CPU time and that of
every simulation it ran), and for the pfd_reset deck ngspice's elapsed time, which stands for CPU
time because the run is one single-threaded process. Up to eight runs went side by side. A run's
CPU time depends on the machine's load (the loop run-time record saw the same deck take 1.95 to
3.8 ms a Newton iteration), so these figures are those of a fully loaded machine.

| run | CPU s | CPU min |
|---|---|---|
| faults/band_search_sign/run/spec/logic/tt | 179.8 | 3.00 |
| faults/filter_swap/run/spec/model/ff | 159.2 | 2.65 |
| faults/filter_swap/run/spec/model/ss | 154.6 | 2.58 |
| faults/filter_swap/run/spec/model/tt | 148.8 | 2.48 |
| faults/ilfd_trim_reversed/run/spec/ilfd/ff | 40.2 | 0.67 |
| faults/ilfd_trim_reversed/run/spec/ilfd/ss | 85.2 | 1.42 |
| faults/ilfd_trim_reversed/run/spec/ilfd/tt | 39.0 | 0.65 |
| spec/ilfd/ff | 35.5 | 0.59 |
| spec/ilfd/ff_temp_-40 | 36.1 | 0.60 |
| spec/ilfd/ff_temp_125 | 32.6 | 0.54 |
| spec/ilfd/ss | 51.3 | 0.85 |
| spec/ilfd/ss_temp_-40 | 51.5 | 0.86 |
| spec/ilfd/ss_temp_125 | 60.0 | 1.00 |
| spec/ilfd/tt | 35.3 | 0.59 |
| spec/ilfd/tt_sample_1 | 38.2 | 0.64 |
| spec/ilfd/tt_sample_2 | 34.1 | 0.57 |
| spec/ilfd/tt_sample_3 | 36.5 | 0.61 |
| spec/ilfd/tt_sample_4 | 31.1 | 0.52 |
| spec/ilfd/tt_sample_5 | 30.1 | 0.50 |
| spec/ilfd/tt_temp_-40 | 38.1 | 0.64 |
| spec/ilfd/tt_temp_125 | 36.3 | 0.60 |
| spec/logic/tt | 165.6 | 2.76 |
| spec/loop/ff | 1113.4 | 18.56 |
| spec/loop/ss | 869.7 | 14.50 |
| spec/loop/tt | 958.8 | 15.98 |
| spec/mmd/ff | 125.9 | 2.10 |
| spec/mmd/ss | 217.8 | 3.63 |
| spec/mmd/tt | 111.2 | 1.85 |
| spec/model/ff | 172.2 | 2.87 |
| spec/model/ss | 160.9 | 2.68 |
| spec/model/tt | 151.3 | 2.52 |
| spec/pfd_reset/ff | 16.6 | 0.28 |
| spec/pfd_reset/ss | 16.7 | 0.28 |
| spec/pfd_reset/tt | 18.0 | 0.30 |
| spec/pump/ff | 67.4 | 1.12 |
| spec/pump/ss | 62.9 | 1.05 |
| spec/pump/tt | 59.0 | 0.98 |
| spec/pump/tt_sample_1 | 64.1 | 1.07 |
| spec/pump/tt_sample_2 | 60.3 | 1.00 |
| spec/pump/tt_sample_3 | 61.8 | 1.03 |
| spec/pump/tt_sample_4 | 61.5 | 1.02 |
| spec/pump/tt_sample_5 | 63.9 | 1.06 |
| spec/supply/ff | 208.2 | 3.47 |
| spec/supply/ss | 209.6 | 3.49 |
| spec/supply/tt | 180.3 | 3.01 |
| spec/trim_top/ff | 247.5 | 4.12 |
| spec/trim_top/ss | 215.3 | 3.59 |
| spec/trim_top/tt | 204.5 | 3.41 |
| spec/vco/ff | 184.1 | 3.07 |
| spec/vco/ss | 176.1 | 2.94 |
| spec/vco/tt | 167.5 | 2.79 |
| spec/vco_drift/ff | 92.4 | 1.54 |
| spec/vco_drift/ss | 88.7 | 1.48 |
| spec/vco_drift/tt | 92.1 | 1.53 |
| total, 54 runs | 8018.8 | 133.65 |

| bench | runs in CI | CPU-minutes | largest run |
|---|---|---|---|
| loop | 3 | 49.0 | 18.6 |
| model | 3, and 3 for the fault filter_swap | 15.8 | 2.9 |
| ilfd | 14, and 3 for the fault ilfd_trim_reversed | 11.9 | 1.0 |
| trim_top | 3 | 11.1 | 4.1 |
| supply | 3 | 10.0 | 3.5 |
| vco | 3 | 8.8 | 3.1 |
| pump | 8 | 8.3 | 1.1 |
| mmd | 3 | 7.6 | 3.6 |
| logic | 1, and 1 for the fault band_search_sign | 5.8 | 2.8 |
| vco_drift | 3 | 4.6 | 1.5 |
| pfd_reset | 3 | 0.9 | 0.3 |

The whole of signoff took 133.6 CPU-minutes, and no run took more than 18.6 (the loop at ff).
Outside signoff, `make unit rtl` took 3.1 CPU-minutes (188.4 s of user and system time by /usr/bin/time, run again on the same clone afterwards), and the virtual environment's install about half a minute, so the whole of CI came to about 137 CPU-minutes, under the 180 of the budget.
