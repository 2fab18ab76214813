# Whole loop: start error of 4.9 ns instead of 3 ns

## What failed

The first complete whole-loop run at tt started from a phase error of 4946 ps, where the bench
aims at 3000 ps (the row needs at least 1000 ps, so it was met, but not as designed).

## How it was seen

The reference edge was placed 3 ns before the open run's fourth divider edge, but in the
closed run the divider edge came 4.9 ns after it, so the two runs put the divider's edges in
different places.

## Cause

The open run, which finds where the divider's edges fall, had the charge pump disabled, and
the closed run had it enabled. The two runs were then different circuits before the release,
and the divider's edges moved.

## Fix

The open run is now the closed run up to the release: same pump enable, same states, only
the reference's delay differs, and the detector is held in reset throughout.
