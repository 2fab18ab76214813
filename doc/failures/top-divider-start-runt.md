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

## The gate's power-up state (ss)

With the 16-edge start, trim_top still counted one runt at ss: the divide-by-2's first pulse,
342 ps wide against the 0.35 ns limit, on the MMD's gated clock 159 ns after ilfd_en, while
mmd_run was still low. The run gate was `run | !mod0`, so it was open whenever cell 0's mod_out
came up low, and it closed only after the MMD had finished a cycle, which needs input edges.
The bench's .ic on the cells gives exactly that state, and a chip can power up in it too. No
wait in the sequencer can help, because the gate was open before any edge came.

The MMD now arms its finishing path from run. A node of its own, armed, is pulled up while run
is high and discharges into run through 1 MOhm of res_xhigh_po with 0.3 pF of MIM when run
falls. The divider therefore finishes its cycle and parks with div high as before (armed
crosses mid-rail 158 ns after run falls at ff, 125 C with low passives, against at most 46 ns
for the cycle). At power-up and after a long stop armed sits at 0 V, so the gate is closed in
any cell state until run rises. A reset port from the sequencer would do the same, but it would
reach the logic, the top and every bench for a gate that run can already arm.

The first form of this fix fed run and the arming straight into the gate. It met the row at tt,
ss and ff, but at ss, -40 C with high passives run fell 0.4 ns before an input edge while mod0
was high, the gate moved inside its latch's setup, and a 0.6 ns pulse reaching 1.15 V clocked
the cells. The old gate had the same race. run and the arming are now taken by two flops on the
input's rising edge, as the cells are, so the gate only moves while its latch is shut. A start
or stop takes one or two input cycles longer.

The cells are not parked at power-up, so the first one or two div periods after run first rises
can be short. The logic parks the MMD before it counts or closes the loop (each search window
holds it for 6 cycles and CLOSE for 4), so no count and no detector comparison sees those
periods. The records are runs/mmd/run-gate-arming.md and runs/top/trim-search.md.
