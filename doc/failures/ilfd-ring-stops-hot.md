# ilfd_core: ring stops at 125 C

## What failed

With the latch pair as wide as 3 um and loads of 4.5 um, the ring did not oscillate at tt and ss
at 125 C with trim code 8: both outputs sat still near 1.58 and 1.65 V.

## How it was seen

Scratch free-running runs over the seven corner and temperature cases, which print the ring
frequency and the output swing.

## Cause

At 125 C the PMOS load conductance rises against the latch pair's transconductance, and the loop
gain of the two-stage ring fell below one.

## Fix

The latch pair went to 4 um, twice the data pair, and the loads to 4 um. The ring now runs at
trim code 8 at every corner and temperature end, with its smallest swing at ss and 125 C (1.49 to
1.65 V). At the lowest codes it still stops when hot; the trim search reads that as a count of
zero, too slow, and moves up.
