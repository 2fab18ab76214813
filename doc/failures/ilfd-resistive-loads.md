# ilfd_core: resistive loads leave the ring rate independent of the tail current

## What failed

The first core had res_high_po loads. Its free-running rate with both clock inputs at vdda stayed
between 6.3 and 6.8 GHz while the tail current went from 150 to 390 uA, so neither a trim of the
tail current nor the adaptive bias could move it.

## How it was seen

A scratch sweep of the tail gate voltage from 0.9 to 1.2 V at tt, measuring the ring frequency
from the output crossings.

## Cause

With a linear load and full current steering, the output crosses mid-swing after RC ln 2 whatever
the current; the current only sets the swing.

## Fix

The loads became PMOS devices whose gates are driven by a PMOS diode fed from a copy of the tail
current (one sixteenth of a latch tail). A larger tail current now also lowers the load
resistance. In the first draft of this topology the rate rose nearly in proportion to the
current: 0.38, 0.53 and 0.66 GHz at 10, 14 and 18 uA of bias at tt. MIM capacitors of 32 fF on
each latch output bring the rate down to 0.5 GHz at about 0.23 mA.
