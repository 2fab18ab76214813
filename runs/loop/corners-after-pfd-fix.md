# Whole transistor loop at the three corners, after the pfd output-path fix

The runs of corners-after-supply-fix.md repeated with the pfd of runs/pump/offset-attempt-4.md,
same commands, 120 reference cycles after release, three runs side by side and nothing else on
the machine.

| corner | trim | band | vctl preset (V) | start_err_ps | lock_err_ps | drift (ps/cycle) | power_mw | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 9 | 0.9004 | 2984.6 | 19.0 | 0.212 | 4.026 | 26.5 min |
| ss | 6 | 3 | 0.8733 | 2993.5 | 34.3 | 0.426 | 3.328 | 25.8 min |
| ff | 11 | 23 | 0.9528 | 2973.3 | 14.7 | -0.019 | 4.815 | 30.0 min |

The static offset went from 59 to 19 ps at tt. The ff run took 30 minutes, the loop bench's
whole budget for a corner: 3.7 minutes for the trim and band searches and the open run, 26.3 for
the closed run. Taken from the same phase_error.txt files, the largest error over cycles 81 to
100 was 28.8, 54.5 and 14.3 ps, so 110 cycles still end well inside lock_all at every corner.
The bench was cut to 110 cycles (corners-110-cycles.md).
