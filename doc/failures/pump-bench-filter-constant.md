# Pump bench: a stale C1 in the charge balance

## What failed

The pump bench weighed the charge on the R1-C1 node with a constant C1 of 68.2 pF after the
filter's C1 had been cut to 47.6 pF, so the balance skew and the ripple run it picks were found on
a filter that no longer exists. Its test used the same constant for the input and the expected
answer, so it could not see the error.

## How it was seen

The design review of release 0.2, W10.

## Cause

C1 and C2 were written into the bench as nominal values when the filter was first sized, and the
filter was later changed without the bench.

## Fix

The bench copies every capacitor of loop_filter on the R1-C1 node and on vctl from the corner's
netlist onto probe sources and measures them in an AC run at the corner (c1_pf, c2_pf). The test
gives the capacitors and the expected charge as numbers of its own, with both orders of the two
nodes, and reads the capacitors from netlist cases of its own. At tt the balance skew moved from
0.606 to -1.860 ps, with the monitor outputs added at the same time (runs/pump/monitor-release-0.3.md).
