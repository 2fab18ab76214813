# ilfd_bias: trim range short at the passive crossings

## What failed

With a linear trim of 25 units plus 2 units a step, and again with 28 plus 4 a step, the divide-by-2
ran out of trim at the crossings of process and passives. At ff, 1.89 V, -40 C with high resistors
and capacitors, code 15 gave 0.3577 GHz. At ss, 1.71 V, 125 C with low ones, code 0 gave
0.6188 GHz. Both are outside the 0.42 to 0.51 GHz of ilfd_free_rate.

## How it was seen

The ilfd bench at the four crossings of the development configuration (record "ilfd bench at the
crossings"). The signoff corners all trimmed inside the range.

## Cause

The signoff corners pair slow transistors with high resistors and capacitors, and fast with low.
The crossings reverse that. A high res_high_po lowers iref from beta_bias and a high MIM capacitor
slows the ring, so at ff with high passives the ring needs about 81 units and at ss with low ones
about 20, against 34 to 46 at the signoff corners. A 4-bit linear trim with steps small enough for
the free-rate window covers a ratio of about 3.

## Fix

trim3 no longer adds a branch. It switches a second copy of the steer current into the unit
current, which multiplies every branch by 3. With 16 units of centre current and branches of 4, 8
and 16 units, the trim runs from 16 to 132 units in steps of at most 25% at codes 0 and 8 and about
10% around the signoff corners' codes. ff with high passives now trims to code 10 and ss with low
passives to code 0, both inside the free-rate window.
