# ilfd_bias: the branch gate line held the ring back after ilfd_en

## What failed

With the first 5-bit DAC (1 um2 branch units, 68 on the centre branch and 124 in the DAC), the
divider started 256 ns after ilfd_en at ss and 125 C at trim code 0, and 233 ns at tt. The
sequencer waits 320 ns before it opens the first count window, so a mismatch sample only a little
slower would have been counted as a stopped ring.

## How it was seen

The ilfd bench's calibration run from the enable edge, and a scratch run of the same deck that
printed steer, punit, vtail and the core's outputs every few tens of ns after the edge (ss, 125 C,
code 0).

## Cause

steer settled within 40 ns, but punit, the gate line of every branch unit, slewed from vdda to
0.87 V from 40 to 250 ns. About 230 um2 of unit gates hung on it and it was pulled down by a
single copy of the steer current. vtail rose only once punit was down, and the ring started at
once after that. Release 0.2 had the same mechanism with half the gate area, which is where its
110 to 180 ns starts came from.

## Fix

The branch units are 0.5/0.5 instead of 1/1, a quarter of the gate area, and the line is pulled
down by eight times steer (Xsum_out 8 units against Xsum 4, Xunit 20 units) instead of once.
The steer mirror went from 2/2 to 1/1 units so that its own node keeps up. The divider now starts
72 ns after ilfd_en at ss, 125 C, code 0, and 68 ns at tt.
