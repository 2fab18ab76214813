# Whole loop with the smaller C1

The CI run of the release 0.2 repairs (commit 7dcd54c, runs/signoff/ci-release-0.2.md) missed
lock_all at ss, so C1 was cut from 33 to 23 units (doc/failures/loop_filter-zero-tail-ss.md).
Before that, the loop model was run offline with each corner's block figures from that CI run
(Icp, Kvco, R1, C1 and C2 of the model bench) and the loop bench's own start error, for C1 at
1, 0.75, 0.7, 0.65 and 0.6 of its size. At 0.7 it gave 12.0, 49.6 and 8.3 ps over the last 20 of
70 cycles at tt, ss and ff, at least 56.5 deg of margin and at most 2.41 dB of peaking (model).

The loop and model benches were then run at the corners on the changed filter (the tree of
commit da3d80e), one run a corner side by side, on the schematic.

| corner | lock_err_ps | offset_ps | drift_ps_per_cycle | start_err_ps | agree_pct | power_mw | cpu_s |
|---|---|---|---|---|---|---|---|
| tt, C1 68.2 pF (CI run) | 62.3 | -42.0 | 1.552 | 1421.8 | 3.09 | 6.266 | 1326.3 |
| tt, C1 47.6 pF | 26.7 | -19.1 | 0.316 | 1421.8 | 3.16 | 6.266 | 1100.7 |
| ss, C1 68.2 pF (CI run) | 104.0 | -75.7 | 2.622 | 1429.6 | 4.48 | 5.122 | 1197.7 |
| ss, C1 47.6 pF | 74.1 | -46.1 | 2.267 | 1429.6 | 4.70 | 5.123 | 1056.4 |

The ff run was stopped before its end to free the machine for CI; ff had 28.6 ps with the larger
C1. The model bench on the changed filter gave 2.33, 2.01 and 2.59 MHz of bandwidth, 2.01, 1.75
and 2.41 dB of peaking, 59.9, 62.2 and 56.4 deg of margin and random jitter of 9.14, 11.46 and
8.68 ps at tt, ss and ff (model estimate from .noise and simulated sensitivities). The CI run of
commit da3d80e gives the figures that the README cites.
