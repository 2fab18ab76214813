# ilfd_bias: the 5-bit trim does not reach the passive crossings

## What failed

At ss, 1.71 V, 125 C with low resistors and capacitors, code 0 of the divide-by-2 runs at 0.5497 GHz
(0.5774 GHz at -40 C), over the 0.42 to 0.51 GHz of ilfd_free_rate. At ff, 1.89 V, -40 C with high
ones, code 31 runs at 0.4455 GHz (0.4221 GHz at 125 C), inside ilfd_free_rate but at a count of 57
(54), under the logic's 59 to 65. The search ends on the end code at both points and its verifying
count fails, so ilfd_trim_verify, trim_on_top and trim_verify_on_top are missed, and the logic's
calibration ends in cal_fail after three attempts. ilfd_trim_lowest and ilfd_running_free are
missed at ss_low_passives as well, and at ff_high_passives and 125 C the quarter-swing lock range
ends at 1.00 GHz, short of ilfd_quarter_high's 1.10 GHz.

## How it was seen

The ilfd, trim_top and model benches at the four crossings through make crossings
(runs/crossings/ilfd.md, runs/crossings/trim_top.md, runs/crossings/model.md). The signoff corners
and their samples all trim inside the range (runs/ilfd/release-0.3-runs.md).

## Cause

The signoff corners pair slow transistors with high passives and fast with low. The two passive
crossings reverse that and set the ends of the current the ring needs, as in release 0.2 (failure
note "ilfd_bias: trim range short at the passive crossings"). The release 0.3 bias puts 4 units a
step on a 68-unit centre branch with no multiplying bit, so the 32 codes span 68 to 192 units, a
ratio of 2.8. At ss_low_passives code 0 would have to run 10 to 14% slower, and at ff_high_passives
code 31 about 5% faster to count 59 and 12% faster to count 63. The multiplying bit of release 0.2
was dropped because its carry rested on the ratio of two mirrors (design record of the release 0.3
divider).

## Status

Not mended here. Covering both crossings with a step of at most 4 counts needs more range than five
linear bits give, for example a sixth bit on the same step or a centre branch that follows the
resistor corner, so that the crossings land nearer the middle of the codes. Either change moves
ilfd_bias's step, start time and the rows of the design review of release 0.2, W14, and needs the
ilfd bench with its samples and the calibration sweep again.

At ss_low_passives and -40 C the rate also falls over the top codes (code 31 at 0.7267 GHz against
code 16 at 0.7985 GHz), which misses ilfd_trim_rising. Scratch runs put the ring's fastest point
near code 16, at about 500 uA of core current (runs/crossings/ilfd.md). The search there never
visits those codes, and why more current slows the ring is not found yet. A wider trim that adds
current at the top codes would take them further past that point here.
