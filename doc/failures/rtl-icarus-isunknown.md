# Spread testbench: false unknown outputs in Icarus

## What failed

The first full run of tests/rtl/run.sh passed in Verilator but reported 666421 failures in Icarus 13, nearly all of them "unknown output" from the first cycle after reset onwards. The same run printed correct mean moduli, periods and depths, so the outputs were plainly known.

## How it was seen

A small Icarus bench around the spread block displayed p_next, active and fraction as 010, 0 and fffff while `$isunknown({p_next, active, fraction})` returned 1. A second bench with plain variables and no design showed the cause on its own: with every bit known, `$isunknown` of a concatenation returned 0 or 1 depending on the value of a single bit, while `$isunknown` of each variable alone and `(^{...}) === 1'bx` were correct.

## Cause

Icarus 13 evaluates `$isunknown` wrongly when its argument is a concatenation. The check in the bench was right; the simulator's answer was not.

## Fix

The bench no longer calls `$isunknown`. Its `unknown()` function takes the reduction XOR of the bits, which is X when any bit is X or Z, and compares it with `1'bx` using `===`. Both simulators now report 0 failures on the unchanged RTL. The X check still works. With a planted bug that removes the reset value of the MASH output register, the Icarus run fails on "unknown output in reset" and "unknown output" among its other failures.
