# ilfd bench: supply currents not read

## What failed

The first run of the bench stopped with "no core_a" although the log held the measured supply
currents.

## How it was seen

A scratch run of the bench's free-running deck at tt.

## Cause

ngspice prints a .meas result as "core_a = value from= ... to= ...", which the helper's figure
pattern does not take.

## Fix

The deck prints core_a and bias_a again with print, which gives plain "name = value" lines.
