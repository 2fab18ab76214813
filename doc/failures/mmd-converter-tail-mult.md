# scl_to_cmos: tail current lost to an ignored mult=

## What failed

The first scl_to_cmos could not follow its input. Driven by the divide-by-2 source model
(1.4 to 1.8 V, 2.7 kohm) at tt, the amplifier output reached only 1.45 V at 0.4 GHz and
1.1 V at 0.8 GHz, the duty cycle at the divider input fell to 39% at 0.8 GHz and the delay
from input to output was 1.9 ns.

## How it was seen

A converter-only transient at 0.4 and 0.8 GHz (converter loaded by the divider's clock
gate) measured duty, delay and supply current. The supply current was 45 uA where the
design called for about 90 uA. An operating point with balanced inputs gave 34 uA.

## Cause

The tail transistor was written as one nfet_01v8 with `mult=6`. The kit's nfet_01v8
subcircuit declares a `mult` parameter but does not pass it to the device inside, so the
tail ran at one sixth of its intended current, about 9 uA.

## Fix

The tail became one device of six times the width (`w=6.0`, later `w=12.0` with a wider
bias diode, see mmd-converter-input-headroom.md). With the full 55 uA tail the
output swings rail to rail and the duty cycle at the divider input is 50.2 to 51.5% from
0.4 to 0.8 GHz at tt, ss and ff. No kit transistor in these blocks uses `mult=` now. An
`m=` on the instance line does multiply (133 uA against 161 uA for the wide device, the
difference being narrow-width effects), but a plain width is clearer.
