# Detector: lock_detect had no pulses to time

## What failed

lock_detect times the detector's up and dn pulses, but neither pfd nor hazel_pll brought them
out. Lock rested on the divider count alone, and a loss of lock from pulse widths could never be
seen.

## How it was seen

The design review of release 0.2, W2, from the ports of hazel_pll against those of lock_detect.

## Cause

The detector's up and dn are inv_2 outputs with 1 fF of wire, and their balance was tuned with the
pump switches as the only load. Bringing those nets out to the logic would have loaded them.

## Fix

pfd has two more ports, up_mon and dn_mon, each a buf_1 driven from its flip-flop's output, and
hazel_pll brings them out after div_clk. The benches load them with lock_detect's input cells and
100 um of wire. The pump rows stayed met and the pump bench's balance skew moved by 2.5 ps at most
(runs/pump/monitor-release-0.3.md). The loop bench judges the monitor pulses against lock_detect's
5 ns window (rows monitor_pulse and monitor_errors, runs/loop/monitor-release-0.3.md). The
buffers moved the loop's offset at ff by 10 ps (doc/failures/pfd-monitor-offset-ff.md).
