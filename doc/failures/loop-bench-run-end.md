# loop bench: run ends short of its placed end

## What failed

The tt and ff runs of commit 3d7a196, and a tt run of a6ae86f before them, completed their
simulations but the bench stopped with "run ends at 1.4599e-06 s, placed end 1.4599e-06 s" or,
once the end check allowed 1 ps, with "window ... is not inside the run" from the power average.

## How it was seen

The bench's traceback in command.log. loop.log showed "condition met: stop when time >
1.45987e-06" where the placement script had written loop_end = 1.459872335146e-06.

## Cause

ngspice keeps a number set with `set` to six significant digits, and `$loop_end` gives back the
rounded value. When it rounded down, the run stopped up to 1 ps before the end that the bench
computed, and the bench's checks on the run's end and the power window failed.

## Fix

The placement script rounds loop_end up to six significant digits, so the run always passes
the placed end (by at most 10 ps). A unit test checks the rounding on the tt value. The tt and
ff figures in the release 0.2 record were computed from the failed runs' waveforms.
