# Loop peaking at ss with low passives

## What failed

The model bench at ss, 1.71 V, 125 C with low res and cap gave 3.047 dB of peaking at 50 uA
against the 3 dB row, with 52.2 deg of margin. The three signoff corners met it (2.41 dB at ff).

## Cause

Kvco there is the lowest of any corner or crossing (-0.391 GHz/V), because the VCO's fixed
load current follows the res_high_po corner (doc/failures/vco-gain-passives.md). The low R1
and C1 put the zero at its highest, and C1 had just been cut from 68.2 to 47.6 pF for the
settling tail at ss, so the crossover came within a factor of 1.6 of the zero.

## Fix

R1 is 1.1 times longer (7.15 k at 27 C) with the pump reference on ten of its units, so Icp
holds. Peaking there is 2.70 dB with 55.0 deg, and the loop bench still meets lock_all at every
corner (runs/loop/filter-r1-crossings.md).
