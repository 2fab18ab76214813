# Spread-on jitter over its stretch row

## What failed

random_jitter_spread allows 70 ps rms with spread on and the triangle removed. The CI run of
release 0.2 estimated 82.4, 67.4 and 94.8 ps at tt, ss and ff (model, from .noise and simulated
sensitivities), of which the MASH term alone was 66 to 94 ps.

## Cause

The divide-by-2 ahead of the MMD makes every modulus step two VCO cycles, so the MASH 1-1's
quantisation noise is four times that of a plain fractional-N loop in power. Half of the MASH
term lies above 8 MHz, where the loop of release 0.2, at 2.0 to 2.6 MHz with its C2 pole near
15 MHz, attenuated it little. The measurement itself was checked against the RTL's moduli and
is right (runs/model/stretch-attempts.md).

## Fix

- Spread on runs the pump at 37.5 uA, which narrows the loop in that mode, and the loop rows take
  the worst of both modes. That alone brought ff to 71.1 ps.
- C2 is two units (3.41 pF) and R1 is 1.15 times longer, so the pole sits at 5 to 9 MHz over the
  corners and the margin holds. The row then reads 55.0, 44.5 and 65.4 ps at tt, ss and ff, and
  the other rows of the benches that hold the filter stand as before at tt, ss and ff
  (runs/model/stretch-attempts.md). With spread on, the crossing of ss with low passives misses
  the peaking and margin rows, and is listed.
