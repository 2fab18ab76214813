# Detector: the monitor buffers move the loop's offset at ff

## What failed

With the buf_1 monitor copies on the detector's flip-flop outputs, the whole transistor loop at ff
settles 16.4 ps early (divider leading) where it settled 6.1 ps early without them, and lock_err_ps
rose from 7.1 to 19.5 ps. At tt the offset moved by 0.3 ps. lock_all is still met, 19.5 ps
against 100 ps, and ss sets its margin.

## How it was seen

Loop runs at ff of the release 0.2 record (575b6c3) and of the monitors with the same bench
(4859a4b), and of the monitors with the single-run bench (31d5fce, 15.6 ps), in
runs/loop/monitor-release-0.3.md.

## Cause

Not found. Each buffer adds its input to one flip-flop output, and qup and qdn drive different
paths to the pump (inverters on the up side, a pass gate on the down side), so an equal load need
not shift both edges equally. The pump bench, which drives the detector from two kit buffers,
moved its balance skew by only 1.7 ps at ff, so the larger move in the loop is not explained by
that alone. Neither the single run nor the bench's C1 is involved, since the loop with the
separate open run shows the same move and the loop does not use the pump bench's capacitors.

## Fix

None yet. The next step is to find which edge moves, from up, upb, dn and dnb in the ff loop run
with and without the buffers, before choosing where the monitors are taken from.
