# Whole loop: 70 cycles from a 1.5 ns step end on the frequency step's tail

## What failed

We cut the loop bench to a 1.5 ns start error and 70 reference cycles after release, from the
preset vctl that the searches find on the oscillator bench (commits 9d1c966 and 3738dbc). At ss
the largest error over the last 20 cycles was 100.0 ps, exactly at the lock_all limit, and at tt
it was 82.5 ps. Both runs were still drifting by 2.5 ps a cycle at the end.

| corner | start_err_ps | start_freq_err_mhz | lock_err_ps | offset_ps | drift (ps/cycle) |
|---|---|---|---|---|---|
| tt | 1422.8 | 2.558 | 82.5 | -51.4 | 2.475 |
| ss | 1426.6 | 1.829 | 100.0 | -73.4 | 2.504 |

## How it was seen

The bench's figures and phase_error.txt of `signoff sim signoff/hazel.toml loop --corner tt`
and of the same bench at ss. The error crossed zero at cycle 7 at both corners, reached
-415 ps (tt) and -309 ps (ss) near cycle 16, and was still -33 ps and -52 ps at cycle 69. From
a 3 ns step the release 0.1 run at tt reached about -0.65 ns, so the undershoot of the smaller step
was larger as a share of the step.

## Cause

The loop's oscillator does not run at the oscillator bench's frequency. At the searched lock
point it ran 2.56 MHz fast at tt and 1.83 MHz fast at ss, so the run was a phase step plus a
frequency step of 0.18 to 0.26%. The frequency step must charge C1 by about 4 mV through the
loop's slow zero, and that tail does not scale with the phase step. Read against the 3 ns run
of release 0.1 (about -0.1 ns at cycle 50), roughly two thirds of the -82.5 ps at cycle 50 at
tt came from the frequency step.

## Fix

The bench measures the loop's own frequency at the searched lock point in a 70 ns open run and
moves the preset by that error over the oscillator bench's gain at the same point (about
-0.58 GHz/V at tt). In a 10-cycle trial at tt the frequency error at release fell from
2.56 MHz to 9 kHz. The open run and the gain took about 2.8 minutes at tt on the loaded
machine, each process at full use of its core. The searched lock point, the preset actually used and both frequency errors are
printed, so the model can start from the run's own state.
