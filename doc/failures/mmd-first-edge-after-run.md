# mmd: first div edge after run rises

## What failed

The run gate of circuits/mmd.spice is described as stopping the divider in one state, with the
next div rising edge on the M-th input edge after run rises. In three bench runs at 1.68 GHz (ss
at 1.405 GHz), with run held low for 16 input cycles from the operating point and p_next at 0
(M = 8), the first div edge after run rose came:

| corner | first div edge after run rises | following periods |
|---|---|---|
| tt | 1.25 input cycles | 8, 8, ... |
| ss | 8.4 input cycles | 8, 8, ... |
| ff | 2.0 input cycles | 4, then 8, 8, ... |

While run was low, no div edge came at tt, one came at 12.3 input cycles at ss and one at 0.6
cycles at ff, right after the operating point. Only at ss did the edge after the release come as
described.

## How it was seen

A version of the mmd bench drove p_next straight from sources timed from the release of run. Its
held run failed at ff, where a code changed two input cycles before a div edge.

## Cause

Not found yet. The operating point leaves the cells in a state that depends on the corner, and
16 input cycles with run low did not always bring them to the described stopped state.

## Fix

The bench takes p_next through the MASH registers again, so it does not depend on this timing.
The start-up sequence releases the MMD on a ref_clk edge and expects a short first detector
pulse, so the first edge after the release should be checked from the states that the sequence
leaves the MMD in. That was not done here.
