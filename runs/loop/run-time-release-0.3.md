# Whole transistor loop: run time in release 0.3

Until release 0.2 the loop bench made two ngspice runs at each corner. A 90 ns open run measured
the loop's own oscillator frequency at the searched lock point, and the closed run started again
from time zero with vctl moved by that error, so the first 67 to 90 ns of the loop were simulated
twice and the netlist was loaded and its operating point found twice.

The bench now makes one run. It starts open at the searched lock point and stops at 90 ns, after
the divider's third edge, as the open run did. A script reads the frequency error from the last
divider period and moves vctl by it at the oscillator bench's gain, as before, but by charge: two
bench current sources put C1 times the move onto the R1-C1 node and C2 times the move onto vctl
within 1.2 ns, with C1 and C2 from the model bench's fit of the filter at the corner. Both plates
move together, so R1 carries no settling current. The run goes on until two divider edges have
come after the move, pauses there, places the reference and the detector's release from those
edges as before, and runs the 70 compared cycles. What is judged is unchanged: the same codes, the
same start from a 1.5 ns step, the frequency error at release read from the last divider period
before it, and the last 20 of 70 cycles.

## Runs at tt

    signoff sim signoff/hazel.toml loop --corner tt --samples 0 -j 1

Each run was made from a copy of the tree at its commit. All figures are from the schematic. The
machine was shared with other engineers' runs at load averages of 4 to 7, which changes the CPU
time of one Newton iteration by more than the change measured here. The runs are therefore
compared by Newton iterations and time points as well.

| run | commit | runs | simulated (us) | Newton iterations | time points | ngspice s | ms an iteration | cpu_s |
|---|---|---|---|---|---|---|---|---|
| release 0.2 bench | 575b6c3 | open and closed | 0.090 + 1.462 | 18189 + 266007 | 3744 + 61296 | 39.1 + 586.0 | 2.19 | 666.7 |
| before: monitors, open and closed runs | 4859a4b | open and closed | 0.090 + 1.462 | 18191 + 267100 | 3744 + 61303 | 75.6 + 947.4 | 3.54 | 1086.8 |
| after: monitors, one run | 31d5fce | one | 1.522 | 277559 | 63778 | 773.1 | 2.77 | 819.4 |

The ms an iteration is the closed run's (or the one run's) analysis time over its iterations.
At ff the same two benches took 21355 + 303644 iterations and 3884 + 62112 time points (4859a4b)
against 316069 and 64725 (31d5fce), 2.7% and 1.9% fewer, with cpu_s of 1190.8 and 1150.0.
The one run simulates 30 ns less than the two runs together, its reference placed at 136.6 ns
instead of 76.9 ns. It takes 7732 fewer Newton iterations (2.7%) and 1269 fewer time points
(2.0%), and one netlist load and one operating point fewer. In the release 0.2 run these took
2.6 s and 7.0 s. At the release 0.2 run's 2.19 ms an iteration the saving is about 17 s of
transient, so about 27 s a corner in all, or 4% of that run. The CPU times in the table differ by
far more than this, in both directions, because of the load.

The saving is less than the open run's own 39 s, because the run has to wait for two divider
periods after the move before it can place the reference, so that the period it reads at release
is one the move has set. The divider's edges before the stop at 90 ns came at 18.4, 38.3, 58.2 and
78.2 ns at tt and at 30.6, 50.6 and 70.5 ns at ss, and the two that placed the reference at 98.2
and 118.2 ns at tt and 110.5 and 130.5 ns at ss. A stop at each corner's third edge instead of at
a fixed 90 ns would place the reference one divider period earlier at every corner, another 20 ns
or about 1.3% of the run. It was not tried, because a change to the run's sequence needs whole
runs at every corner to show that the judged figures stay.

## Figures

| figure | 575b6c3 | 4859a4b (monitors) | 31d5fce (monitors, one run) |
|---|---|---|---|
| preset_freq_err_mhz | 2.541 | 2.541 | 2.541 |
| vctl_preset_v | 0.9450 | 0.9450 | 0.9450 |
| start_err_ps | 1421.7 | 1421.7 | 1422.7 |
| start_freq_err_mhz | 0.032 | 0.032 | 0.061 |
| lock_err_ps | 30.7 | 32.5 | 32.5 |
| offset_ps | -21.3 | -21.6 | -21.6 |
| agree_pct | 3.47 | 3.48 | 3.54 |
| power_mw | 6.286 | 6.292 | 6.292 |

The monitor outputs moved lock_err_ps by 1.8 ps and power by 6 uW. The one run moved start_err_ps
by 1.0 ps, the frequency error at release by 29 kHz and agree_pct by 0.06 points. At ff the one
run moved lock_err_ps by -1.6 ps, start_err_ps by 0.5 ps and agree_pct by -0.08 points against
4859a4b. The loop at ss and ff with the one run is in runs/loop/monitor-release-0.3.md.
