# ilfd_bias: the branch gate line held the ring back after ilfd_en

## What failed

With the first 5-bit DAC (1 um2 branch units, 68 on the centre branch and 124 in the DAC), the
divider started 233 ns after ilfd_en at tt and trim code 0, and at code 0 the first count window
read 31 instead of the 36 of a running ring. The sequencer waits 320 ns before it opens the
first window, so a slower corner or sample would have been counted as a stopped ring.

## How it was seen

The ilfd bench's calibration run from the enable edge at tt, and a scratch run of the same deck
that printed steer, punit, vtail and the core's outputs every few tens of ns after the edge at
code 0 (ss models at 125 C, run with the typical resistor and capacitor parameters by mistake,
so only its sequence of events is quoted here).

## Cause

steer settled within 40 ns, but punit, the gate line of every branch unit, slewed from vdda to
0.87 V from 40 to 250 ns. About 230 um2 of unit gates hung on it and it was pulled down by a
single copy of the steer current. vtail rose only once punit was down, and the ring started at
once after that. Release 0.2's bias has the same mechanism with about half the gate area.

## Fix

The branch units are 0.5/0.5 instead of 1/1, a quarter of the gate area, and the line is pulled
down by eight times steer (Xsum_out 8 units against Xsum 4, Xunit 20 units) instead of once.
The steer mirror went from 2/2 to 1/1 units so that its own node keeps up. The divider now starts
68 ns after ilfd_en at tt and 84 ns at ss, 125 C, both at code 0.
