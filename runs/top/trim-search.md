# Trim search on the top netlist

The trim_top bench runs hazel_pll with vco_en low, bias_en high, band 16 and the preset held,
and the divide-by-2, scl_to_cmos and the MMD (M = 10) enabled together after 2 ns. The search
runs as one transient, the way the logic runs it. Each trial sets the code while the divider
runs, waits 15 ns (80 ns after the enable for the first) and times one div_clk period. The count
the logic would read from a window opened on a div_clk edge is floor(f_div x 1.28 us), and a
code is kept while it is below 64. The verifying count is a window of its own at the final code.
After it the three enables fall together and mmd_in is watched for 10 ns.

For comparison the bench runs the ilfd bench's own trim search (its deck and functions) at the
same corner. rate_gap_steps is the distance between the free rate at the code picked on the top
and the ilfd bench's free rate at its own code, in trim steps. A trim step is the slope of a
straight line through the top's free rates at the codes tried.

    signoff sim signoff/hazel.toml trim_top --corner tt --samples 0

Runs at commit 710bb96, all figures from the schematic.

| corner | codes tried (count) | trim_code | ilfd_trim_code | free_ghz | ilfd_free_ghz | step_mhz | rate_gap_steps | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 8 (60), 12 (78), 10 (70), 9 (65), 8 (60) | 8 | 8 | 0.4746 | 0.4872 | 35.13 | 0.359 | 126.8 |
| ss | 8 (68), 4 (50), 6 (60), 7 (65), 6 (60) | 6 | 6 | 0.4743 | 0.4862 | 36.06 | 0.329 | 105.4 |
| ff | 8 (50), 12 (65), 10 (58), 11 (61), 11 (61) | 11 | 11 | 0.4822 | 0.4960 | 28.92 | 0.475 | 146.2 |

trim_on_top (at most 1 step) and trim_verify_on_top are met at every corner. The top picks the
ilfd bench's code at every corner, but its free rate is 2.4 to 2.8% lower there. The top's
divider sees the stopped ring's outputs through the ring's own loads and drives the whole MMD,
where the ilfd bench holds its inputs at vdd through 2.4 kOhm and drives the MMD's input cell.

The last entry of each list is the verifying window, run again at the final code. At tt the
rates were checked against an earlier, uncommitted form of the bench that started a run of its
own at each code. With a 10 ns settle the rates of this form agreed with it within 0.2%, under a
thirtieth of a trim step, and the bench now waits 15 ns. The first window after the enable read
1.3% low with a 60 ns wait, so that wait is now 80 ns.

## Converter enables

| corner | scl_idle_ua | scl_off_ua | out_idle_ua | out_off_ua | parked_v | runt_pulses | turned_back_v | standby_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 160.8 | 0.0017 | 197.7 | 0.0009 | 0 | 0 | 0.459 | 172.9 |
| ss | 112.5 | 0.0261 | 163.9 | 0.0158 | 0 | 0 | 0 | 275.2 |
| ff | 216.4 | 0.0016 | 243.5 | 0.0002 | 0 | 0 | 0 | 195.8 |

The idle and off currents are operating points of each converter alone on its own supply, with
both inputs at vdd and the enable high (idle) or low (off). With out_en low diff_to_cmos's
output sits at vdd, and with scl_en low scl_to_cmos's at 0 V. parked_v is mmd_in's highest level
before the enable and after the stop. A runt is a high or low interval on mmd_in under 0.35 ns,
or an excursion past a third of vdd that turns back short of 80%. None was seen through the
start, the code changes and the stop. turned_back_v is the deepest excursion that left a rail
band (20% of vdd from the rail) and turned back. At tt one such bump, to 0.459 V, came at 26 ns
while the divider started, before its first full edge. At ss and ff mmd_in never left a rail
band without crossing to the other.

standby_ua is the supply current of the top with only bias_en high, from an operating point. A
development deck with a supply source for each block of hazel_pll at tt split it as beta_bias
47.0 uA, ilfd_bias 45.0 uA (ilfd_en low), loop_filter 42.9 uA (preset high), charge_pump
27.8 uA (cp_en low) and the VCO 10.0 uA, with the converters, the divide-by-2 core, the output
buffer and the MMD each under 0.2 uA.

The bench's CPU time stays under 3 minutes a corner. The ilfd bench's trim search takes about
5 s of it and the top's transient (about 290 ns of simulated time) the rest.

## Divider start order (after the merge with the repaired ilfd_bias)

On the merge of the block enables with the repaired ilfd_bias, trim_top at tt counted one runt
on mmd_in (0.802 V, turned back) with ilfd_en, scl_en and mmd_run raised together. After the
sequencer was changed to start the MMD three reference edges after the divider and stop it three
edges before (a first fix, replaced by the 16-edge start below) (doc/failures/top-divider-start-runt.md), the bench, driving the enables in that
order, gave at tt: trim code 6 (the ilfd bench's own search also 6), rate_gap_steps 0.459,
runt_pulses 0, turned_back_v 0, parked_v 0, standby 159.1 uA, cpu_s 127.6. The same bench with the
three enables raised together (ORDER_DELAY set to 0 in a scratch run) again gave runt_pulses 1
and turned_back_v 0.802, so the check still sees the hazard.

## The 16-edge start and the final figures

At ss the divide-by-2's first edge on mmd_in came about 156 ns after ilfd_en, because the
repaired ilfd_bias charges its unit-mirror gates from a few microamps. The sequencer now holds
mmd_run and the trim search's first trial for 16 reference edges (320 ns) after ilfd_en, and the
bench follows it: the enables rise at 22 ns, mmd_run 320 ns later, and the first window opens
360 ns after the enables. The standby current is now the mean supply current from 12 to 20 ns
of the same transient, with only bias_en high, because an operating point of its own (without
the MMD's .ic) stepped gmin for over ten minutes at ss under the signoff start-up file. At tt the
two give the same 159.1 uA.

| corner | commit | trim_code (ilfd bench) | rate_gap_steps | runt_pulses | divider_start_ns | standby_ua | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | f71f68c | 6 (6) | 0.402 | 0 | 116.7 | 159.12 | 104.6 |
| ss | f71f68c | 5 (5) | 0.595 | 1 | 155.8 | 146.23 | 96.7 |
| ff | 40a55e1 | 7 (7) | 0.402 | 0 | 107.3 | 181.42 (operating point) | 234.1 |

The one pulse at ss is the divider's first, 342 ps wide against the 0.35 ns limit, on the MMD's
gated clock at 159 ns, while mmd_run was still low. The MMD's clock gate closes only after the
MMD's first cycle ends, which needs input edges, so from its power-up state it passes the
divider's first start. The count windows come later and restart the MMD, so no count sees it,
but the row is missed at ss and stands in signoff/pending. The CPU figure at ff is from the
bench with the operating point and a loaded machine.

## The armed and retimed run gate

The MMD's run gate was `run | !mod0`, open from power-up whenever cell 0's mod_out came up low,
which is the state the bench's .ic gives. It now arms its finishing path from run and takes run
and the arming on the input's rising edge, so it stays closed until mmd_run rises and only moves
while its latch is shut (circuits/mmd.spice, runs/mmd/run-gate-arming.md,
doc/failures/top-divider-start-runt.md). The bench is unchanged apart from its kit cell list.
Runs at commit ca529fa, all figures from the schematic:

    signoff sim signoff/hazel.toml trim_top --corner ss --samples 0 -j 1 --out build/signoff/arm2.trim_top.ss

and the same with tt and ff (run folders build/signoff/arm2.trim_top.tt and arm2.trim_top.ff).

| corner | trim_code (ilfd bench) | rate_gap_steps | runt_pulses | turned_back_v | parked_v | divider_start_ns | standby_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 6 (6) | 0.403 | 0 | 0 | 0.0001 | 116.7 | 159.15 | 320.1 |
| ss | 5 (5) | 0.583 | 0 | 0 | 0.0001 | 155.8 | 146.26 | 259.2 |
| ff | 7 (7) | 0.399 | 0 | 0 | 0 | 107.3 | 181.47 | 307.3 |

Every trim_top row is met at the three corners, enable_runts among them. The codes are those of
the runs before the change and the standby currents lie within 0.05 uA of them, since the gate
differs only while mmd_run is low. The rate gaps move by up to 0.012 steps, because the retimed
start moves the div edges by an input cycle or two, and the bench times each window from the
edges it finds. The
first form of the repair (commit 4eaf0eb, without the retiming) also met every row at the three
corners (runt_pulses 0, run folders build/signoff/arm1.trim_top.*) but missed enable_runts at one
crossing. The CPU times are from a machine shared with four other workers.

## The logic's wait after a code change

The bench's window for each code now opens 160 ns after the code changes, the eight reference
cycles that the logic's count window waits, where it opened after 15 ns before; at the crossing
of ss with -40 C the 15 ns reading had tipped the search off the ilfd bench's code
(runs/crossings/trim_top.md). With the output buffer of the supply work (clkinv_16), runs
z_trim_tt, _ss and _ff on commit 8259dcb gave trim codes 6, 5 and 7 (the ilfd bench's own),
rate_gap_steps 0.317, 0.453 and 0.395, runt_pulses 0 at every corner and standby currents of
159.3, 146.4 and 181.7 uA, in 530, 451 and 553 CPU seconds on a shared machine.
