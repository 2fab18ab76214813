# ilfd_core and ilfd_bias: mismatch spread the free rate more than process

## What failed

Over five fixed-seed mismatch samples at tt, the free-running rate at trim code 8 ran from 0.28
to 0.59 GHz, a wider spread than the 0.43 to 0.59 GHz over process and temperature.

## How it was seen

Scratch free-running runs of beta_bias, ilfd_bias and ilfd_core over five seeds in release 0.1
(record "ilfd bench at the corners"), and finding V13 of the design review of release 0.1.

## Cause

The load gate voltage of the whole ring came from one minimum PMOS diode (0.42/0.15), and the
tail current from 0.5/0.5 NMOS units copied from one 0.5/0.5 output diode. Their threshold
mismatch went straight into the load conductance and the tail current.

## Fix

- The core's tail units and the bias output diode are now 1/1, four times the gate area at the
  same W/L. The output diode is two tail units.
- The load diode is four narrow PMOS in parallel fed by four tail units, so its area grows four
  times while the load-to-diode ratio stays 9.5. This adds three tail units to the core's current.
- The bias mirrors are 1/1 PMOS and 2/2 NMOS, the replica has 1.2 um2 of gate and the pair 16 um2
  a side.

The trim was rebuilt at the same time, so code 8 now sets a different current. Over the five
seeds at tt the rate at code 8 runs from 0.499 to 0.626 GHz, against 0.505 to 0.653 GHz over the
three corners at -40, 27 and 125 C (record "ilfd bias repair"). Every sample trims to a free rate
of 0.457 to 0.499 GHz. The core draws 203 to 353 uA at the trimmed code over the corners and
temperature ends, against 167 to 306 uA before.
