# Whole transistor loop at the three corners, 110 cycles

The runs of corners-after-pfd-fix.md with LOOP_CYCLES cut from 120 to 110, same commands and
circuits, three runs side by side. This is the bench as committed.

| corner | trim | band | vctl preset (V) | start_err_ps | lock_err_ps | drift (ps/cycle) | power_mw | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 9 | 0.9004 | 2984.6 | 23.7 | 0.472 | 4.026 | 28.8 min |
| ss | 6 | 3 | 0.8733 | 2993.5 | 40.4 | 0.502 | 3.328 | 27.9 min |
| ff | 11 | 23 | 0.9528 | 2973.3 | 14.5 | -0.034 | 4.815 | 32.4 min |

Each ngspice process ran at full use of its core, so the wall times are close to CPU times. The
machine ran slower than during the earlier runs: the closed run at tt took 25.3 minutes for 110
cycles here against 22.4 minutes for 120 cycles at 21:20. The ff corner is over the 30-minute
budget for a corner in this state. The bench's time step (20 ps at most, 50 steps a VCO cycle) was
tried at 40 ps on the open run at tt: 23% faster, but the divider's edges drifted by 60 ps a cycle
against the 20 ps run, so it was left at 20 ps. The two-run form that the specification allows
for a loop over 30 minutes is not built yet (pending, loop_two_runs).
