# Loop filter: the zero's slow tail at ss

## What failed

In the CI run of the release 0.2 repairs (commit 7dcd54c) the whole transistor loop at ss ended
with lock_err_ps 104.0 against the 100 ps of lock_all, with offset_ps -75.7 and the phase error
still moving 2.6 ps a cycle over the last 20 of 70 cycles. tt gave 62.3 ps.

## Cause

The pump's reference now follows R1 (vref over res_high_po units), so at ss, where the
resistors run high, Icp fell from 53.5 to 40.5 uA while R1 rose, and the bandwidth fell to
1.92 MHz. The type-II step response ends on the tail of the zero, 1/(2 pi R1 C1), and R1 C1 is
largest at ss, where both run high (0.60 us, 30 reference cycles). The loop model with the
corner's measured Icp, Kvco, R1, C1 and C2 gave 77.5 ps after 50 cycles from the same step, and
the transistors add about 27 ps of offset to it.

## Fix

C1 is 23 units (47.6 pF) instead of 33 (68.2 pF). In the model this moves the zero up by 1.43,
brings the tail at ss to about 50 ps and keeps at least 56.5 degrees of margin and at most
2.4 dB of peaking at tt, ss and ff. Raising Icp instead (fewer R1 units in the reference) would
have pushed the bandwidth at the fast crossings towards the 4 MHz row. The filter area falls by
about 0.011 mm2. The real-number filter model and the planted filter_swap fault follow the
new size.
