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
  same W/L.
- The load diode is four narrow PMOS in parallel fed by four tail units, so its area grows four
  times while the load-to-diode ratio stays 9.5. This adds three tail units to the core's current.
- The bias mirrors are 1/1 PMOS and 2/2 NMOS, and the output diode is two tail units.

The larger devices run the ring faster at a given current, so the unit current was cut by a
quarter to bring tt back to code 7. Over five seeds at tt the rate at code 8 now runs from 0.457
to 0.526 GHz, against 0.443 to 0.609 GHz over process and temperature (record "ilfd bias
repair"). The core draws 200 to 362 uA at the trimmed code over the corners and temperature ends.
