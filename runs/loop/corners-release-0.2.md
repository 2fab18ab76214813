# Whole transistor loop, release 0.2 bench

The bench runs the whole PLL on transistors from the codes that the start-up searches pick at
the corner. Before the closed run a 70 ns open run measures the loop's own oscillator frequency
at the searched lock point, and the preset vctl is moved by that error over the oscillator
bench's gain (doc/failures/loop-frequency-step-tail.md). The closed run is one ngspice run. It
pauses at 60 ns, places the reference 1.5 ns ahead of a predicted divider edge and the
detector's release half a period before it, and goes on to 70 compared reference cycles after
release. The last 20 are judged. The KLU solver is used, and the time step is 20 ps at most as
before.

    signoff sim signoff/hazel.toml loop --corner tt --samples 0
    signoff sim build/dev/loop_ss.toml loop --corner ss --samples 0
    signoff sim build/dev/loop_ff.toml loop --corner ff --samples 0

The development configurations are copies of signoff/hazel.toml under other names, so that
each run has its own folder. All figures are from the schematic.

| corner | commit | trim | band | vctl lock point (V) | vctl preset (V) | preset_freq_err_mhz | start_err_ps | start_freq_err_mhz | lock_err_ps | offset_ps | drift (ps/cycle) | power_mw |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3d7a196 | 8 | 9 | 0.9004 | 0.9048 | 2.558 | 1423.5 | 0.009 | 56.2 | -39.6 | 1.426 | 4.026 |
| ss | a6ae86f | 6 | 3 | 0.8733 | 0.8768 | 1.829 | 1427.2 | 0.007 | 67.7 | -50.6 | 1.598 | 3.328 |
| ff | 3d7a196 | 11 | 23 | 0.9528 | 0.9575 | 2.992 | 1435.2 | 0.005 | 29.1 | -16.0 | 0.843 | 4.815 |

The ss run is the bench's own output. The tt and ff runs completed their simulations, but the
bench then stopped with "run ends at ..., placed end ...": ngspice keeps six digits of the
loop_end variable, so the runs ended 0.3 ps (tt) and 1.0 ps (ff) before the placed end. Their
figures above were computed from their waveform files (loop_pause_wave.txt, loop_wave.txt,
loop_supply.txt) with the bench's own functions, power over the last 20 reference periods
before the data's end. The bench now rounds loop_end up (commit 8b35a81), and no run of
that commit was made before this record. The preset frequency errors of tt and ff were read
from their loop_preset_wave.txt in the same way. doc/lock_tt.png is drawn from the tt run's
waveforms and the phase_error.txt written from them.

lock_typical, lock_all and lock_start_error are met at every corner, and power at tt.

The start error is measured at the first compared edge. It is 70 to 80 ps short of the 1.5 ns
aimed at because the kit buffer delays the reference. The frequency error at release is that of
the VCO output against 1.000 GHz (positive when fast), read from the last divider period before
release. The offset is the mean phase error over the last 20 cycles and the drift its slope,
with positive meaning the divider lags.

The loop is not fully settled at 70 cycles. The error is still shrinking by 0.8 to 1.6 ps a cycle toward a static offset with the divider leading, so the
largest error of the last 20 cycles is the first of them. The undershoot reached -231 ps (tt),
-178 ps (ss) and -302 ps (ff) near cycle 19.

## Run time

| corner | start-code searches (CPU s) | gain and open run (min) | closed run (min) | whole bench (min) |
|---|---|---|---|---|
| tt | 239.3 | 1.8 | 26.8 | 32.6 |
| ss | 265.4 | 1.7 | 25.3 | 31.4 (cpu_s 1883.3) |
| ff | 269.9 | 2.3 | 29.0 | 35.7 |

The search share is codes_cpu_s as the bench printed it. The other columns are wall time
from the run folder's file times, with each ngspice process at full use of its core (ps showed
25:43 CPU against 25:44 elapsed for the tt closed run), so they stand for CPU time. Only ss
printed cpu_s. The ss run shared the machine with other engineers' runs (load average falling
from about 7 to 3), and tt and ff ran side by side with a load average near 2.

The bench does not fit 20 CPU-minutes a corner, nor 25: it took 31 to 36 minutes. The closed
run alone takes 25 to 29 minutes for about 74 simulated reference cycles (about 21 s a cycle,
4.2 Newton iterations a time point, 78% of it device load time at tt). Release 0.1 at tt took
13 s a cycle in its record with the default solver, so this machine ran the same deck at least
twice as slowly on this day, and the cut can be judged only by ratio: with KLU (about 0.72 of
the default solver's time on the same deck side by side) and 74 instead of about 120 simulated
cycles, the closed part costs about 0.45 of release 0.1's. The start-code searches take 4.0 to
4.5 minutes of it and will shrink with the faster oscillator and divider benches.
