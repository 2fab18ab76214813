# mmd: run gate armed from run

The run gate was `run | !mod0`, so it was open from power-up whenever cell 0's mod_out came up
low, and the divide-by-2's first pulse reached the cells at ss (trim_top's enable_runts, one
pulse, doc/failures/top-divider-start-runt.md). Two changes were tried, both in
circuits/mmd.spice. The benches only gained the new kit cells, and the ilfd bench's copy of the
MMD's input cell gained the two retiming flops of the second.

## Attempt 1: the finishing path armed by run (commit 4eaf0eb)

The gate became `run | (!mod0 & !armed_b)`. armed_b was pulled low by an nfet while run was high
and recharged from the inverted run through 1 MOhm of res_xhigh_po into 0.3 pF of MIM to vddd
when run fell, so at power-up it sat at vddd and the gate was closed in any cell state.

A development deck (not committed) drove the MMD alone from a buf_2, with the cells' .ic of the
trim_top bench (mod0 low) and run low. The input gave one 200 ps pulse at 20 ns and full pulses
from 40 ns. run rose at 300 ns, fell at 700 ns, the input stopped at 1000 ns and ran again from
1600 ns, and run rose again at 1800 ns. Schematic, commit 4eaf0eb.

| case | gated edges before run | first div edge after run (input edges) | finish after run falls | armed_b at mid-rail after run falls | div while stopped | restart (input edges), then periods |
|---|---|---|---|---|---|---|
| tt, 0.5 GHz, M = 10 | 0 | 9, then 10, 10 | 18.5 ns | 209.5 ns | 1.800 V | 10, then 10, 10 |
| ff, 1.71 V, 125 C, low passives, 0.35 GHz, M = 15 | 0 | 3, then 7, 15 | 14.8 ns | 156.2 ns | 1.710 V | 15, then 15, 15 |

trim_top met every row at tt, ss and ff (runt_pulses 0, run folders build/signoff/arm1.trim_top.tt,
.ss and .ff), and mmd gave fmax_ghz 1.24 at ss and 1.68 (bound) at tt as before. At the ss_cold
crossing (ss, 1.71 V, -40 C, high passives) trim_top counted one runt (turned_back_v 1.146) on
the gated clock at the stop (build/signoff/arm1.trim_top.ss_cold). run fell 0.4 ns before an
input edge, in the one input cycle with mod0 high, so the gate fell inside the latch's setup
and a 0.6 ns pulse reaching 1.15 V left the clock gate and clocked the cells. The old gate had
the same race, because run comes from ref_clk and is not related to the input. Verdict: missed
at one crossing.

## Attempt 2: run and the arming retimed on the input (commit ca529fa)

run now passes through a dfrtp_1 and the arming through a dfstp_1, both clocked by the
ungated input on its rising edge, as the cells are. The gate is
`run_s | (!mod0 & !armed_b)`, so every input of the gate moves just after an input edge, while
the latch is shut. The RC node, now called armed, is pulled up by a pfet while run is high and
discharges through the 1 MOhm into run when run falls. While it is low it resets run_s and sets
armed_b, so the gate is closed from power-up until run rises. The finish takes up to one input
cycle more (16 cycles, 46 ns at 0.35 GHz), and a start comes M input edges after the edge that
samples run, one or two edges after run rises.

The same development deck at ff, 1.71 V, 125 C with low passives, 0.35 GHz and M = 15, commit
ca529fa: no gated edge before run, the first div edge after run on the 5th input edge and then
periods of 7 and 15 (the cells start from the .ic), the last gated edge 17.4 ns after run fell,
armed through mid-rail 157.7 ns after run fell, div held at 1.710 V with the input running again
and run low, and the restart's first div edge on the 17th input edge after run rose, then 15, 15.

trim_top met every row at tt, ss and ff and enable_runts at the four crossings
(runs/top/trim-search.md, runs/crossings/trim_top.md). The mmd bench on commit ca529fa:

    signoff sim signoff/hazel.toml mmd --corner ss --samples 0 -j 1 --out build/signoff/arm2.mmd.ss

| corner | fmax_ghz | fmax_bound | fmax_fail_ghz | duty_pct | converter_ua | divider_ua | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 1.68 | 1 | | 50.62 | 119.1 | 63.2 | 194.1 |
| ss | 1.24 | 0 | 1.46 | 50.31 | 98.2 | 61.7 | 345.8 |

mmd_fmax and mmd_input_duty are met at both, with the fmax figures of the CI run of release 0.2.
divider_ua rises by about 7 uA (54.5 and 55.8 uA on commit 4eaf0eb), because the two retiming
flops are clocked by the input. The ilfd bench at tt on commit ca529fa, with the flops in its copy
of the MMD's input cell, met every ilfd row with the figures of the CI run of release 0.2
(free_ghz 0.4909 at trim code 6, steer 64.3 to 65.7% at -40 C and 23.7% at 125 C), cpu_s 162.4
over its three runs (build/signoff/arm2.ilfd.tt).

## The mmd bench's first periods (commit 55a2f52)

At the ff_high_passives crossing (ff, 1.89 V, -40 C, high passives) the mmd bench on commit
ca529fa stopped with "a held modulus fails at 1.680 GHz": after the release of run the div edges
came 2, 4 and then 8 input cycles apart at M = 8, and the bench, which dropped one edge, counted
the period of 4. The shut gate keeps the cells in their operating-point state until run rises,
so both short periods now come after the release. The bench drops two edges, which still leaves
several periods at code 0 before the held codes start. With that change alone (commit 55a2f52)
the crossing met both rows (runs/crossings/mmd.md) and ss gave the figures above again
(build/signoff/arm3.mmd.ss), but at tt the counting run ended with seven periods, one code short
of the eight it must cover, at every frequency, and the bench stopped at the bottom of its search
(build/signoff/arm3.mmd.tt). The counting run is now one period longer for the second dropped
edge (commit f7e1df9):

    signoff sim signoff/hazel.toml mmd --corner tt --samples 0 -j 1 --out build/signoff/arm4.mmd.tt

| corner | fmax_ghz | fmax_bound | fmax_fail_ghz | duty_pct | converter_ua | divider_ua | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 1.68 | 1 | | 50.62 | 119.1 | 63.2 | 180.4 |
| ss | 1.24 | 0 | 1.46 | 50.31 | 98.2 | 61.7 | 372.6 |
| ff | 1.68 | 1 | | 50.07 | 149.6 | 66.7 | 188.8 |

Both rows are met at tt, ss and ff (run folders build/signoff/arm4.mmd.tt, .ss and .ff). The
ff_high_passives crossing on the same commit gave the figures of commit 55a2f52 again
(build/signoff/arm4.mmd.ff_high_passives). The other three crossings were run on commit ca529fa,
with one dropped edge and the shorter counting run, and were not run again.
