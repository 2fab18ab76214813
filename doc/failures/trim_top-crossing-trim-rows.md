# trim_top: trim rows missed at two crossings

## What failed

trim_top, run at the four crossings on the MMD with its armed and retimed run gate, missed
trim_on_top (1.433 steps) and trim_verify_on_top (count 55) at ss, 1.71 V, -40 C with high
passives, and trim_verify_on_top (count 58) at ff, 1.89 V, -40 C with high passives. enable_runts
and the other rows are met there (runs/crossings/trim_top.md).

## Cause

At ss and -40 C code 4 lies at the count boundary, and the bench reads each code 15 ns after
setting it. After a step down from code 8 the divide-by-2 had not settled then: the first window
at code 4 read 49.4 to 50.5 MHz, against 48.2 MHz with a 60 ns wait, so the search dropped the
code the ilfd bench picks. The retimed MMD start moved the windows by a few ns, which was enough
to tip that reading over 64. The logic itself waits 160 ns after a code change.

At ff with high passives one trim step is 48.5 MHz at the divider input, 6.2 counts, so the
highest code under 64 can verify anywhere from about 58 to 63, outside the tolerance of 4. The
ilfd bench's own rate at that code gives 59.

## Fix

The bench now waits 160 ns after each code change, as the logic does, and both rows are met at
ss_cold and ff_high_passives (runs/crossings/trim_top.md). The ff reading of code 12 moved from 64
to 63 with the settle, so the search kept it. The trim step at ff with high passives is still
about 6 counts, wider than twice the verifying tolerance, so a finer step there remains worth
having in ilfd_bias.
