# Lock detect: window output stuck high in the logic bench

## What failed

The first version of the timed window gave pulse_delay's simulation model one delayed assignment
for each edge of the whole segment, with the delay taken from the code at run time. In the logic
bench the detector then never flagged a long pulse. divider_drop, no_lock, lock_window, slip_slow,
slip_fast and relock failed (14 checks), and lock was reported with the divider out of lock.

## How it was seen

`bash tests/rtl/logic.sh bench` failed where the same bench on the previous commit passed. The
corner test of the window alone passed in both simulators. A trace of hazel_logic's detector in a
copy of the bench showed the delayed up output going high 0.47 ns after the first up pulse at
10 ns, before reset had loaded code 8, and staying high from then on, so the toggle flop never saw
another rising edge.

## Cause

In Verilator a nonblocking assignment whose delay is a variable lost the pending falling edge when
it overlapped the rising one. The bench's first up pulse came while the code was still 0, and the
output was left high.

## Fix

The simulation model is now the same chain as the cells: fifteen stages, each with constant
delayed assignments for its rising and falling edges, and a tap multiplexer with a constant
delay. The code only picks a tap, as in the cells. The logic bench, the unit tests and the window
test pass in Verilator, and the unit tests and window test in Icarus.
