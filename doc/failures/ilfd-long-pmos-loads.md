# ilfd_core: outputs collapse with L = 0.5 um PMOS loads

## What failed

With the diode-biased PMOS loads drawn at L = 0.5 um, the outputs swung from rail to rail and the
ring ran at 0.04 to 0.1 GHz instead of settling near vdda.

## How it was seen

Scratch free-running runs at tt printed output minima of 0.17 to 0.25 V. A DC sweep of single
devices then gave 37.6 uA for pfet_01v8 w=6 l=0.5 against 337 uA for w=6 l=0.15, at a 1.27 V
source-gate voltage and 1.02 V across the device.

## Cause

The kit's PMOS threshold rises steeply with length: at L = 0.5 um the loads saturated well below
the tail current, so the latch pulled the low output towards ground.

## Fix

Loads and their bias diode are at L = 0.15 um, with the load-to-diode width ratio chosen so the
loads stay in triode over the swing.
