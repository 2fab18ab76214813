# Cold start: a reset held from time zero missed by the divider count

## What failed

Once the logic and the block models were moved into one wrapper (model/logic_harness.sv), the
cold start under Icarus (benches/cold_start_tb.sv at its default parameters) ended with
trim = x, three attempts and cal_fail, where the same bench before the move locked in 22.12 us.

## How it was seen

The bench's own printout, and a probe of u_harness.u_logic.u_count: reset_sync and binary in
div_count stayed unknown after reset, so every count and every trim decision was unknown.

## Cause

The bench held rst_n low from its declaration. div_count resets its div_clk-domain flops only on
the falling edge of rst_n, and div_clk does not toggle during reset, because the MMD is stopped.
Whether Icarus delivers the time-zero change on rst_n to those flops depends on how it orders the
port connections at time zero. With one more level of hierarchy it no longer did.

## Fix

rst_n starts unknown and falls 1 ns into the run, as in the reset test, so the reset is an edge
that every flop sees. The five reference edges of reset and everything after them keep their
times, and the default run locks in 22.12 us again. The logic bench runs under Verilator, which
starts every flop at zero, and is not affected.
