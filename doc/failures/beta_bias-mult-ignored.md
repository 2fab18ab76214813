# beta_bias: mirror ratio lost to an ignored mult=

## What failed

After the start-up fix the beta multiplier ran at the wrong point: vn was 0.62 V and the core
current was 0.7 uA at tt instead of 10 uA, with 5 mV across the core resistor.

## How it was seen

The bias_op scratch deck printed the node voltages and the supply current. A two-device test with
the tt header then gave 1.83 uA for nfet_01v8 w=5 l=1, the same 1.83 uA with mult=4 and 7.32 uA
with m=4.

## Cause

The kit's MOS subcircuits take mult only into the mismatch term. The 1:8 pair had been written
with mult=4 and mult=32, so both devices were one finger wide and the ratio that sets the PTAT
drop was 1.

## Fix

Every multiplied kit device carries both m=N (which scales the device) and mult=N (which scales
its mismatch). With the real 1:8 ratio the core runs at 10.0 uA at tt.
