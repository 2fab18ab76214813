# Whole loop: a corner at the edge of its CPU budget

## What failed

After the VCO supply fixes the whole transistor loop took 28 to 33 minutes a corner, against a
budget of 30. The ff corner was the slowest: 32.4 minutes for 110 cycles in one set of runs.

## How it was seen

Wall times of the loop bench's runs at tt, ss and ff, three side by side, each ngspice process at
full use of its core (runs/loop/corners-after-pfd-fix.md, corners-110-cycles.md). The same deck
ran about 15% faster earlier in the day, so the machine's speed varies as well.

## Cause

The cascoded tails, their bias copies and the band-plate ties added about 40 devices to each ring
cell, and the ring sets the time step. The 20 ps limit on the step (50 steps a VCO cycle) binds
for most of each cycle: at 40 ps the open run was 23% faster, but the divider's edges drifted by
60 ps a cycle against the 20 ps run.

## Fix

Partial. The run was cut from 120 to 110 cycles after release, which still ends with the largest
error 40.4 ps at ss (lock_all allows 100 ps). The loop bench has a 45-minute wall-clock guard so
that CI's parallel load does not stop it. The two-run form that the specification allows for a
loop over 30 minutes is on the pending list (loop_two_runs).

In release 0.2 the bench runs 70 cycles after release from a 1.5 ns step, simulates the cycles
before the release once (the reference is placed at a pause in the same run), and uses the KLU
solver. Two copies of the tt deck run side by side, with and without KLU, took 106 and 160 s to
the pause and 279 and 377 s for the next 225 ns (wall time, each at full use of its core). The closed run now simulates about 74 reference
cycles where release 0.1 simulated about 120 (open run and closed run). A corner still took 31
to 36 CPU-minutes on this machine (runs/loop/corners-release-0.2.md), so the budget of 20 is
not met, nor the limit of 25.

After release 0.2 the closed run was profiled with ngspice's rusage. The 20 ps limit set every
time point, ngspice took 4.3 Newton iterations a point, and device load took 75% of the time, so
only fewer points or fewer iterations could help. On a short window at tt the tolerances changed
the iterations by 2 to 4%, and a 40 ps limit moved the phase errors by up to 25 ps. Whole runs
at 30 ps moved lock_err_ps by up to 5.4 ps (ff). The bench now runs a 25 ps limit with abstol
1 nA and vntol 10 uV, which moved lock_err_ps by 2.2 ps, start_err_ps by 3.4 ps and agree_pct by
0.14 points at most against the 20 ps bench. In runs made within the same hour the bench took
747 s at tt and 894 s at ff against 945 and 1096 s at 20 ps, and 691 s at ss. The CI run of
release 0.2 charged the 20 ps bench 1.8 times as much, with up to eight runs side by side, so ff
may still come to about 27 CPU-minutes in a CI run like that one (record "Whole transistor loop:
run time in release 0.2").

In the CI run of commit da3d80e, with the VCO's single cascode bias and the 25 ps step limit, the
loop bench took 16.0, 14.5 and 18.6 CPU-minutes at tt, ss and ff with up to eight runs side by
side, inside the 25-minute cap (runs/signoff/ci-release-0.2.md).

In release 0.3 the open run and the closed run became one run. It stops after the divider's third
edge, moves both filter capacitors by the measured frequency error with bench current sources, and
places the reference two divider periods later. At tt this took 2.7% of the Newton iterations, one
netlist load and one operating point off, about 27 s a corner at the speed of the release 0.2 run
(runs/loop/run-time-release-0.3.md).
