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

None that keeps the binding rows. Spread on at 37.5 uA, and then a lower C2 pole with a longer
R1, brought the row to 55.0, 44.5 and 65.4 ps at tt, ss and ff, but with spread on the crossing
of ss with low passives then missed loop_peaking (3.35 dB) and phase_margin (48.9 deg). Both were
dropped, because a narrower loop that meets this stretch row at the cost of a binding one is the
wrong trade. The row stays open and listed with its figure on the landed filter
(runs/model/stretch-attempts.md).
