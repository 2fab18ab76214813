# Loop filter capacitors exchanged

tests/faults/filter_swap.patch was applied with `patch -p1` to a copy of commit 78a47fb (from
`git archive`) outside the worktree, and the model bench was run there at each corner with
`signoff sim signoff/hazel.toml model --corner tt --samples 0` (then ss and ff).

The fitted filter follows the netlist, so the 1.70 pF capacitor now sits in series with R1 and the
68.2 pF array on vctl. The zero moves from about 360 kHz to about 14 MHz, far above the crossover,
and the margin is lost.

| figure | tt, design | tt, fault | ss, fault | ff, fault |
|---|---|---|---|---|
| C1 (pF) | 68.221 | 1.7016 | 1.9099 | 1.5044 |
| C2 (pF) | 1.7160 | 68.236 | 76.532 | 60.372 |
| pm_deg (at least 50) | 65.31 | -2.57 | -2.33 | -2.90 |
| peaking_db (at most 3) | 1.43 | 26.99 | 27.84 | 25.94 |
| bw_mhz (1 to 4) | 2.2855 | 1.1367 | 1.0403 | 1.2740 |
| spread_pct (0.45 to 0.55) | 0.5066 | 0.7217 | 0.7415 | 0.8407 |
| profile_err_pct (at most 0.05) | 0.0188 | 0.1457 | 0.1377 | 0.1940 |
| cpu_s | 234.1 | 222.8 | 207.9 | 232.8 |

phase_margin fails at all three corners, as do loop_peaking, spread_depth_high and
spread_profile_error. The bandwidth rows still pass. The same patch was also run at commit d066aa6,
before the spread figures were added, with the same filter values and margins.
