# pump bench: offset and spur followed the time-step grid

## What failed

The locked offset and the reference spur of release 0.1 were set by where the pump's switching
edges fell on the simulator's time grid, not by the circuit. At tt, moving the divider edge in
0.5 ps steps from -4 to +2 ps gave a net charge per cycle that jumped between -0.07 and +0.54 fC
(the pump's own slope is 0.055 fC/ps, so 0.33 fC over that span) and a ripple fundamental between
33 and 97 uV. With the measured gain that ripple gives a spur from -74.2 to -64.9 dBc, and
release 0.1 printed -68.42 dBc from one point in that spread.

## How it was seen

While shortening the bench we compared the search decks at different maximum steps, then ran
the skew scan described above (runs/pump/step-grid.md).

## Cause

ngspice's charge tolerance (chgtol) defaults to 10 fC. The gate charges in the detector and the
pump are far below that, so the truncation error never limits the step, and the 25 ps maximum
of the search and ripple runs was taken straight through every edge. Each edge then lands at its
own place on the grid, and the charge and ripple of a cycle change with it. The bisection of the
balance skew found one of the many sign changes of that jagged curve. The earlier note on the
charge integral (pump-charge-integral.md) found the capacitor voltages independent of the step
at one skew only, before the detector's output paths were rebuilt.

## Fix

The bench's locked runs now set chgtol to 0.1 aC, so that the step follows the edges, and allow 500
ps between them. At tt the net charge then agrees with fixed 5 ps and 2 ps steps to within 0.02 fC
(0.4 ps of offset) and the ripple to within 3%, and at the balance points found at ss and ff the
bench's runs are within 0.3 ps and 0.5% of a fixed 5 ps run (runs/pump/run-time.md). The balance
skew is found by Newton steps on the slope of two one-edge runs at 0 and 10 ps, and the ripple is
read from the last cycle of a three-cycle run at the balance point. pfd_reset got the same
tolerance with a 500 ps maximum step.

The new figures at tt, ss and ff are -74.31, -69.49 and -77.74 dBc for the spur and 0.98, 7.64 and
-1.45 ps for the offset, against -68.42, -68.59 and -69.15 dBc and -0.57, 11.72 and 4.00 ps in
release 0.1. The offsets in pump-offset-pfd-paths.md were read on the 25 ps grid and carry its
scatter of several picoseconds.
