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
- The pair has a 4 U source on each side and a res_high_po of about 85 kOhm between the sources.
  Its share runs from 17% to 82% over the three corners at -40 and 125 C and moves under 1% for a
  5% supply step.
- The pair's share, plus a fixed 1 U, sets a unit current that the centre branch, the trim DAC and
  the boost copy, so the compensation is a share of the trimmed current at every code.

The ilfd bench now trims at the corner, holds the code, moves vdda 5% each way and runs 0.90 and
1.10 GHz. It divides at both in every corner, temperature end and sample (record "ilfd bias
repair"). The bench prints the pair's share as steer_pct.
