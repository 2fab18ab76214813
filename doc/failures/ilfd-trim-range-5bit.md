# ilfd_bias: the first 5-bit DAC left ff at -40 C out of range

## What failed

The first 5-bit DAC was linear, 68 units and 4 units a step. With the 6 um latch pair and 32 fF
timing capacitors, code 31 ran at 0.472 GHz at ff and -40 C, under the target, while ss at 125 C
reached the target at code 8.

## How it was seen

Scratch calibration runs at ss, 125 C and ff, -40 C of the candidate circuits.

## Cause

Two things. The wider latch pair slowed the ring by about 20% for the same current. And at ff and
-40 C the core's tails run near the edge of saturation, so the core current grows only 1.4 times
from code 0 to 31 for 2.8 times the branch current, and the rate follows the core current.

## Fix

The timing capacitors went from 32 to 25 fF. The nominal corners now reach the target at about
code 10 (ss, 125 C), 12 (tt) and 15 (ff, -40 C), and the range runs from 0.30 to 0.69 GHz at ff,
-40 C and from 0.37 to 0.68 GHz at ss, 125 C. A multiplying top bit, as release 0.2 had, was not
kept, because its carry from code 15 to 16 rests on the match of two mirrors, and a 2% error there
turns the step negative or makes it larger than 4 counts.
