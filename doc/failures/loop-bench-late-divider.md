# loop bench: too few divider edges at the pause at ss

## What failed

The first run of the single-run loop bench at ss stopped at its pause with "2 divider edges
before the pause, 3 needed". The tt run of the same commit (9d1c966) went on normally.

## How it was seen

The placement script's traceback in loop.log, and the bench's non-zero exit. The divider's
first rising edges in the pause wave were at 28.6 and 48.6 ns at ss, against 16.3, 36.3 and
56.2 ns at tt.

## Cause

The ring, the divide-by-2 and the converter start more slowly at ss and 125 C, so the first
divider edge comes 12 ns later. The bench asked for three edges before a fixed pause at 60 ns
so that the divider period at release would not be the first one, which the start-up still
pulls (about 10 ps short at tt).

## Fix

The pause stays at 60 ns and needs two divider edges. The placement then picks the first
predicted edge that leaves at least three divider edges before the release, and the frequency
error at release is read from the last of those periods, never the first. At ss this places
the release one divider period later than at tt. A corner where two edges do not come within
60 ns still stops the run with the same message.
