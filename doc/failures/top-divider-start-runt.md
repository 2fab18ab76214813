# Top: a runt on mmd_in while the divider starts, after the bias repair

## What failed

The trim_top bench's enable_runts row (no runt pulse reaching the MMD while the divide-by-2,
scl_to_cmos and the MMD start, change trim codes and stop) failed at tt once the repaired
ilfd_bias was merged with the block enables: one excursion on mmd_in reached 0.80 V and turned
back, about 25 ns after the enables rose, before the divider's first full swing. With the earlier
ilfd_bias the same bench had seen a bump of 0.46 V there.

## Cause

The sequencer raised ilfd_en, scl_en and mmd_run on the same reference edge, so the MMD was
running while the divide-by-2 built up its oscillation and scl_to_cmos passed the first partial
swings on. The repaired bias starts the divider with a larger first swing.

## Fix

seq.sv first raised mmd_run three reference edges (60 ns) after ilfd_en and scl_en, which cleared
the runt at tt. At ss the same bench then ran for over ten minutes without a div_clk edge: a
transient of the top at ss and 125 C showed vtail still at 0 V 100 ns after ilfd_en and the
divider's first edge on mmd_in at 158 ns, because ilfd_bias charges its long unit-mirror gates
from a few microamps. The sequencer now holds mmd_run and the trim search's first trial for 16
reference edges (320 ns) after ilfd_en, twice that start, and keeps the divider, its converter
and the VCO on for three edges after mmd_run falls, because the MMD finishes its cycle (up to
43 ns) after run falls. The logic bench counts every reference edge that breaks this order, and
the units bench checks the edges. trim_top drives the enables in this order, counts runts on
mmd_in while the MMD may run and on the MMD's gated clock over the whole run, and prints the
divider's start time. With the three enables raised together the bench counts the runt again.
A faster start of ilfd_bias itself (a start-up current into its unit mirror) would shorten the
wait and is left for the drawn divider.
