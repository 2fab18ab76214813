# ilfd_bias: the adaptive bias followed the supply

## What failed

The divide-by-2's current moved with vdda about as much as with temperature. At tt and trim code 8
the core drew 313, 243 and 192 uA at 1.71, 1.80 and 1.89 V. The comparison pair was fully off at
ss, 1.71 V, -40 C and fully steered at ff, 1.89 V, 125 C, so at those crossings the bias no longer
adapted at all. Because the steered current was a fixed 20 units, it removed up to 80% of the
output at low trim codes.

## How it was seen

Operating points of ilfd_bias and ilfd_core at the three supplies, in the design review of release
0.1 (finding V2). No bench case moved the supply.

## Cause

The replica was a PMOS diode hanging from vdda, so its gate sat at vdda less the load's
source-gate voltage, while vref from beta_bias is referred to ground. Their difference moved
0.95 mV per mV of vdda. The weak-inversion pair has a linear range of a few tens of mV, so a 90 mV
supply step alone took it from one end to the other.

## Fix

- The replica is now a PMOS of the load length with its gate and drain on vss and its well on its
  source, fed 8 U from iref. Its source voltage is the load's source-gate voltage referred to
  ground, the same rail as vref.
- The pair is low-threshold PMOS with a 4 U source on each side and about 100 kOhm of
  res_high_po between the sources. Its share runs from 18% to 78% over the signoff corners,
  both temperature ends and the four crossings, and moves by at most 1.8% for a 5% supply step.
- The pair's share, plus a fixed 1 U, sets the unit current that the centre branch, the trim DAC
  and the boost copy, so the compensation is a share of the trimmed current at every code.

At tt the core now draws 271, 279 and 287 uA at 1.71, 1.80 and 1.89 V at the trimmed code, and
the trim code is the same at -40, 27 and 125 C. The ilfd bench trims at the corner, holds the
code, moves vdda 5% each way and runs 0.90 and 1.10 GHz. The divider divides at both in every
corner, temperature end, sample and crossing (records "ilfd bias repair" and "ilfd bench at the
crossings").
