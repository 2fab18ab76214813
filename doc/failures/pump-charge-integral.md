# pump bench: net charge followed the time step

## What failed

The locked-offset search compared the net charge per reference cycle at a fixed skew. The
integral of the pump current over three cycles read 0.41 fC with a 10 ps maximum step, -0.77 fC
with 25 ps and 3.5 fC with 40 ps, at one and the same skew. With a pump of 50 uA, 1 fC is 20 ps
of offset, so the search result depended on the step.

## How it was seen

One search deck at tt was rerun by hand with maximum steps of 2, 5, 10, 25 and 40 ps.

## Cause

meas integ takes a trapezoid over the saved points of a current with 100 ps spikes at every
switch edge. The simulator's own charge bookkeeping on the capacitors is exact, but the integral
of the saved current is not.

## Fix

The search now takes the charge from the filter's capacitor voltages at two mid-cycle instants,
C1 times the change at the R1-C1 node plus C2 times the change of vctl. This read 0.61, 0.61,
0.60 and 0.63 fC at steps of 10, 5, 2 and 25 ps, so the bench runs with a 25 ps maximum step.
