# Trim search: count window aligned to a slip did not fix the window phase

## What failed

The first count window for the trim search opened on the reference cycle after the div_clk count per cycle changed (a slip), on the reasoning that near the threshold the cycle after a slip has a div_clk edge close to the ref_clk edge. In the unit test the divider's free rate was 0.4958 GHz at trim code 11, so a window of 64 reference cycles holds 63.46 div_clk periods. The search returned code 11, where a window that starts on a div_clk edge reads 64 and gives code 10.

## How it was seen

tests/rtl/units_tb.sv ran the search from eight start phases and compared the code with the one that a window starting on a div_clk edge gives. A trace of the window's state showed that it had waited out its 64-cycle limit without a slip and opened at an arbitrary phase.

## Cause

A slip comes once a beat period, and the beat period is 64 / |64 - f x 128 ns| reference cycles: 118 cycles at 63.46 counts. A slip therefore arrives within a short wait only when the count is more than one away from the target, which is exactly when the phase does not matter. Near the threshold, where it does matter, the wait runs out and the window phase is left to chance.

## Fix

The window no longer waits for a slip. Each window holds the MMD for six reference cycles and restarts it on the ref_clk edge that opens the window, so the divider's phase is zero at the window start. The hold covers the last div_clk edge that the MMD makes as it finishes its cycle. The window closes 66 edges later, to allow for the two-flop synchroniser, and reads floor(f x 64 reference periods) of div_clk. The trim search keeps a bit while the count is below the target (f_free under 0.5 GHz at 64), and the band search keeps a bit while the count is at or above it (f_vco at or above 1.0 GHz). The unit test now returns code 11 at 0.4958 GHz from every phase tried, and code 13 for a VCO that crosses 1.0 GHz between codes 13 and 14. The restart leaves one uncertain input cycle of the divide-by-2 (2 ns, a tenth of a count), so a count within a tenth of an integer can still fall either way.
