# mmd bench: no operating point with the boosted divide-by-2 at ff

## What failed

With the MMD driven through the divide-by-2, the mmd bench at ff (commit 8cb7e95) spent over 20
CPU-minutes in its first counting run at 1.68 GHz and was stopped by hand. The duty run at
0.40 GHz before it had finished normally.

## Cause

The counting runs set the top trim code with boost. At ff and -40 C the operating point of that
deck failed Newton, both gmin stepping methods and source stepping, and ngspice fell back to a
transient operating point, which crawled. The same deck at tt converged, and the duty run (mid
code, no boost) converged at ff.

## Fix

Every mmd deck carries `.option rshunt=1e10`, as the ilfd bench's decks already did. The operating
point of the same deck then converged by dynamic gmin stepping, and 10 ns of it ran in 12 CPU-s.
