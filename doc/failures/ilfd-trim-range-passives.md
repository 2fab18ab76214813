# ilfd_bias: trim range short at the passive crossings

## What failed

With the first linear trims of the repaired bias (a range of 2.2, then 3.1, in 16 equal steps),
the divide-by-2 ran out of trim at the crossings of process and passives. At ff, 1.89 V, -40 C
with high resistors and capacitors, code 15 gave 0.3577 GHz. At ss, 1.71 V, 125 C with low ones,
code 0 gave 0.6188 GHz. Both are outside the 0.42 to 0.51 GHz of ilfd_free_rate.

## How it was seen

The ilfd bench at the four crossings of the development configuration (record "ilfd bench at the
crossings"). The signoff corners all trimmed inside the range.

## Cause

The signoff corners pair slow transistors with high resistors and capacitors, and fast with low.
The crossings reverse that. A high res_high_po lowers iref from beta_bias and a high MIM capacitor
slows the ring, so ff with high passives needs about 2.4 times the current of tt and ss with low
ones about half of it. A 4-bit linear trim whose steps stay small enough for the free-rate window
covers a ratio of about 3.

## Fix

trim3 no longer adds a branch. It switches a second copy of the steer current into the unit
current, which multiplies every branch by 2.5. The centre branch is 38 units and trim0 to trim2
add 7, 14 and 28, so the trim runs from 38 to 218 units, a ratio of 5.7, in steps of at most 18%
(codes 0 and 8). ff with high passives now trims to code 11 and ss with low passives to code 0,
both inside the free-rate window. The 18% step was chosen against the 25% of a larger multiplier,
which let a tt sample land at 0.498 GHz one step below 0.612 GHz.
