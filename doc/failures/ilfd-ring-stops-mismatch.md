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
sweep the ring stays still at code 0 from the enable edge, although all three calibrate because
their searches never visit code 0. Sample 30 runs down to code 1 at 0.4152 GHz.

The cause has since been found (runs/ilfd/ring-code0-attempts.md). At ss and 125 C the latch pair
runs in weak inversion and the loads in triode, and the ratio gm_l / G of latch transconductance
to load conductance at the balanced point is only 1.195 at code 0 and barely rises with the code
(1.251 at code 8). Over the 30 ss samples it spans 0.984 to 1.359. Three kinds of mismatch take
the margin away:

- a latch pair offset, which the latch amplifies near unity gain into a DC split that lowers its
  gm (sample 30, gain 0.984)
- a low vbp from the load bias diode, which makes the loads conduct more (sample 20)
- a smaller hold share of the tail and more load conductance (sample 19)

Because the margin is flat in current, a sample that loses it stops close to the target rate. No
latch holds the ring in a latched state. The stopped ring settles near its DC operating point.

Narrower loads repair the stop. Loads of 3.2 um (gain 1.42 in the worst sample) and of 3.6 um
(gain 1.17) both make the three samples run at code 0, but with the timing capacitors tried they
move the trim range, down at tt and ss with 3.2 um and up past 0.45 GHz at code 0 with 3.6 um.
The repair is not in the product yet.
