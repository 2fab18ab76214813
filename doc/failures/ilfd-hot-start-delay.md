# ilfd: late start at 125 C with a low trim code

## What failed

At ss and 125 C with trim code 3 (the code the search picks at 27 C at ss), the divider does not
divide at all for the first 9 to 28 input cycles of a run, and the delay grows with the input
frequency until it does not start within 113 input cycles. Between two frequencies that lock,
1.20 GHz runs about 1.3% fast and never locks.

| input GHz | first fin edge on the grid (input cycles) | result over 40 fin periods |
|---|---|---|
| 1.10 | 8.8 | locked |
| 1.15 | 12.7 | locked |
| 1.19 | 17.8 | locked |
| 1.20 | 27.5 | unlocked, each fin period 1.975 input periods |
| 1.206 | 21.9 | locked |
| 1.215 | 27.9 | locked |
| 1.23, 1.30 | none | one fin edge in 113 input cycles |

With its own code at 125 C (6), the ss divider starts 18.8 input cycles late at 1.60 GHz. At tt,
ff and ss at -40 C every case checked starts within 5 input cycles.

## How it was seen

Scratch runs of the release 0.1 bench (settle of 30 input cycles, 40 fin periods checked) at ss,
125 C, which printed every fin period of each run, while the ilfd bench's run time was cut.

## Cause

At 125 C and low codes the ring's loop gain is near one (note "ilfd_core: ring stops at 125 C"),
so the latch pair takes many input cycles to start toggling from its operating point. The
drift_high_ghz edge of 1.2156 GHz at ss in release 0.1 is where this start delay passes the
bench's 30-cycle settle time, and the unlocked point at 1.20 GHz was not among the frequencies
that search ran.

## Fix

None in the design yet. The bench allows 22 input cycles for a start before it judges a case,
and its 62.5 MHz search step brackets the edge that release 0.1 reported. A stronger ring at the
lowest codes when hot should shorten the delay. That was not tried.
