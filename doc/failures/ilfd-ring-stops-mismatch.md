# ilfd_core: the ring stopped at a working trim code in a mismatch sample

## What failed

Release 0.2's calibration, run with the chip's timing, ended on a dead code at ss and 125 C in
sample 2: the ring did not run at code 8 (count 0), while codes 9 to 12 ran at 0.56 to 0.69 GHz.
The search ended on code 8 and the verifying count was 0.

## How it was seen

The calibration sweep on the release 0.2 circuits (runs/ilfd/calibration-sweep.md), and scratch
runs of the core at ss and 125 C with a bias whose code 0 carries only 8 branch units, stepping
the code down until the ring stopped.

## Cause

The two-stage ring stops at a finite rate when its loop gain falls below one, not at a rate near
zero. With the 4 um latch pair it ran at 0.33 GHz at about 110 uA of core current and stopped
at 95 uA (ss, 125 C, nominal), so a sample with some offset or a weaker latch stopped well above
0.5 GHz, as design review W14 describes.

## Fix

The latch pair is 6 um, three times the data pair. With it the nominal ring at ss and 125 C still
runs at 73 MHz with 20 uA, an eighth of the lowest code's current. The wider pair slowed the ring
by about 20% at every corner, and at ff and -40 C code 31 then reached only 0.60 GHz, so the
timing capacitors were cut from 32 to 25 fF, which brought code 31 back to 0.69 GHz there.

## Still open

The 6 um pair is not the whole repair. In ss samples 19, 20 and 30 of the release 0.3 calibration
sweep the ring stays still at code 0. Sample 20 runs at 0.4935 GHz at code 2, where it
calibrates, and stops at code 0 both from the enable edge and when the code falls from 2 on the
fly. Sample 30 runs down to code 1 at 0.4152 GHz. So in those samples the ring still stops within
about 20% of the target rate. Their searches never visit those codes, so they
calibrate, but a faster sample could end on a dead code. The cause was not found in this
release; an offset that lets the stronger latch pair hold the ring still is suspected, because
the nominal ring runs down to 20 uA.
