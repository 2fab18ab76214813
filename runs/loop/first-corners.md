# Whole transistor loop at the three corners, first complete runs

Schematic runs of benches/loop.py, one corner each, from the codes the start-up searches picked
at that corner and a 3 ns start error (divider lagging), 120 reference cycles after the
detector's release:

    signoff sim build/dev/me_tt.toml loop --corner tt      (and ss, ff)

where the development configuration lists the same cells and bench as signoff/hazel.toml. The
three runs went side by side with four other ngspice runs on the machine.

| corner | trim | band | vctl preset (V) | start_err_ps | lock_err_ps | drift (ps/cycle) | power_mw | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 10 | 0.9627 | 2989.7 | 79.9 | 0.241 | 3.388 | 22.5 min |
| ss | 6 | 3 | 0.9284 | 2994.8 | 151.2 | 1.442 | 2.751 | about 29 min |
| ff | 11 | 28 | 0.9821 | 2990.6 | 54.9 | -0.391 | 4.247 | about 25 min |

The loop locks at every corner. It settles to a static offset with the divider leading (75 ps
at tt, 55 ps at ff), and at ss the slow tail of the response, near the filter zero's time
constant, is still 124 ps from it after 120 cycles, so lock_all is missed at ss. The static
offset uses most of the 100 ps that lock_typical and lock_all allow.
