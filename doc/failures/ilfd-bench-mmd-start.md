# ilfd bench: whole-MMD runs started with beta_bias off

## What failed

At ss, 125 C with low resistors and capacitors and trim code 0, the converter output divided from
0.45 to 1.475 GHz, but the whole MMD then failed at 1.475, 1.465 and 1.455 GHz. The bench stopped
with "the whole MMD does not divide near 1.475 GHz" and printed no figures.

## How it was seen

The ilfd bench at the ss_low_passives crossing of the development configuration. The whole-MMD
runs drew 0.4 uA in the core and their div output never toggled, even at 1.0 GHz.

## Cause

The operating point of the whole-MMD deck failed gmin and source stepping at that crossing and
fell back to the bench's 20 ns transient operating point. After 20 ns beta_bias had not started,
and it stayed in its zero-current state through the run. The converter deck's operating point
converges directly, so only the confirmation runs were affected. Release 0.1's bias gave a
false operating point (vref at 18 mV) in the same deck.

## Fix

The whole-MMD deck's fallback runs for 2 us, which lets beta_bias start. The same case then
divides at 1.0 and 1.4 GHz through the whole MMD, at about 66 CPU-seconds a run instead of a few.
The fallback is not taken at the signoff corners, so their runs are unchanged.
