# Start-up logic

The start-up logic brings the PLL from reset to lock and keeps it there. hazel_logic drives every control input of hazel_pll, including the five block enables (bias_en, vco_en, ilfd_en, scl_en, out_en) that take the place of the single en now drawn in hazel_pll. It runs on ref_clk (50 MHz) except for the spread and the divider count, which run on div_clk. The registers of the APB block are top ports for now.

| module | clock | function |
|---|---|---|
| seq | ref_clk | states, timers, attempts and the analog controls |
| trim_search | ref_clk | binary search of trim[4:0] from code 16 with the VCO stopped, then a verifying count |
| band_search | ref_clk | binary search of band[4:0] from code 16 with vctl preset, then a verifying count |
| count_window | ref_clk | div_clk edges over 64 reference cycles after a divider restart |
| lock_detect | ref_clk | pulse widths of up and dn and the divider count, lock and loss |
| pulse_delay | none | one delay segment of 0 to 15 cells and a tap multiplexer |
| div_count | div_clk to ref_clk | free-running div_clk count, Gray code through two flip-flops |
| spread, profile, mash | div_clk | triangle and MASH 1-1, p_next one period early |

## Sequence

After reset the sequencer waits in OFF until enable is set. Each control changes on the ref_clk edge that enters its state, except cp_en, pfd_rst and preset, which change on the falling edge after it.

| state | code | bias_en | vco_en, out_en | ilfd_en, scl_en | boost | mmd_run | preset | cp_en | leaves |
|---|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | enable |
| BIAS | 1 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | after 2 us |
| TRIM | 2 | 1 | 0 | 1 | 0 | 1 | 1 | 0 | trim search done |
| BAND | 3 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | band search done |
| CLOSE | 4 | 1 | 1 | 1 | 0 | 0 | 1 | 0 | after 4 cycles |
| ACQUIRE | 5 | 1 | 1 | 1 | 0 | 1 | 0 | 1 | lock, or 10 us |
| RUN | 6 | 1 | 1 | 1 | 0 | 1 | 0 | 1 | loss with auto_relock |
| STANDBY | 7 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | standby cleared |
| FAIL | 8 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | enable cleared |

pfd_rst is the inverse of cp_en. The output converter (out_en) runs with the VCO, so the band search sees the same load on the ring as the closed loop does.

The table gives each state's settled controls. The band search starts 200 cycles (4 us) after vco_en rises, because vbp_fix settles through the replica's 0.13 MHz low-pass after the enable and the ring runs slow until it has (VCO_SETTLE in seq). Without the wait, the first count at code 16 from a cold start at ff read 1.201 GHz against 1.263 GHz settled (the design review of release 0.2, W6). A relock from RUN finds the VCO running and starts the band search at once. mmd_run, and the trim search's first trial, wait 16 cycles (320 ns) after ilfd_en rises, because ilfd_bias takes up to about 160 ns to settle after its enable (ss, 125 C) and the divider's first swings reach mmd_in as runt pulses. When the MMD stops, the divider, scl_to_cmos and the VCO stay on for three more cycles, because the MMD finishes its cycle (up to 46 ns, with the input flip-flop that retimes run) after mmd_run falls. The logic bench counts every reference edge that breaks this order (doc/failures/top-divider-start-runt.md).

An attempt starts at the trim search. It fails when a verifying count is outside its window or when lock has not come 10 us after the close. A failed attempt reruns from the trim search, and the third failure sets cal_fail. Loss of lock in RUN sets loss_of_lock and, with auto_relock set, reruns from the band search as a new first attempt. Without auto_relock the loop stays closed and lock follows the detector. Standby is taken from any state from TRIM to RUN and keeps the bias and both codes. Leaving it reruns from the trim search. Clearing enable returns to OFF, which cuts the bias, clears cal_fail, loss_of_lock and attempts, and reruns from the bias settle.

The spread is held in reset outside RUN, so p_next is 2 (M = 10) during the searches and the close. In RUN the spread request passes to spread, which starts and stops only at the top of the triangle.

### Loop close

In CLOSE the MMD is held and boost is off. The MMD restarts on the ref_clk edge that enters ACQUIRE, and its first output edge comes about one reference period later. Detector and pump are released on the falling edge between, so the first two edges compared are neighbours and the first pulse is short. The falling-edge flops make a half-cycle path from the state register (10 ns at 50 MHz).

## Searches

Each trial sets its code, waits 8 cycles, holds the MMD for 6 cycles and restarts it on the ref_clk edge that opens a window of 64 cycles. The hold leaves room for the MMD to finish its cycle, which takes one more div_clk edge, and for that edge to pass the synchroniser. The count is read 66 edges after the restart, to allow for the synchroniser, so it is floor(f_div x 1.28 us) with the window starting at the restarted divider's first phase. Only the phase of the divide-by-2 at the restart is left, at most one of its cycles (a tenth of a count), and the one or two input cycles by which the MMD's retimed run reaches its gate, the same for every window. A trial takes about 83 cycles, so each search of five bits and a verify takes about 10 us. With the 2 us bias settle, the 0.34 us wait for the divider, the 4 us wait for the VCO's load bias and about 1.4 us to lock, a cold start locks after 27.8 us at tt and ss and 28.2 us at ff in the logic bench, on the block models and the tables below (runs/logic/bench-release-0.3.md).

| search | kept when | verification passes when | parameters |
|---|---|---|---|
| trim | count < target_count (f_free under 0.5 GHz at 64) | target_count - 5 ≤ count ≤ target_count + 1 | WIDTH = 5, VERIFY_BELOW = 5, VERIFY_ABOVE = 1 |
| band | count ≥ 64 (f_vco at vmid at or above 1.0 GHz) | 56 ≤ count ≤ 72 (0.875 to 1.125 GHz at vmid) | PULL_LOW, PULL_HIGH |

The trim search keeps the highest code that counts under the target, so a right code counts from one trim step under the target up to the target. The divider's trim DAC must keep one step at most 4 counts at every corner and sample, and the verify widens that bracket by one count on each side for the window's phase. A verify outside it means the divider moved between the search and the verify, or its step is too coarse, and the attempt fails.

A band search that ends at code 0 or 31 is not a failure by itself. The pull-in window is set so that 1.0 GHz is reached within 0.24 V of vmid at a gain of -0.52 GHz/V, which leaves 0.16 V of the pump's working range at ss. We keep the window as a parameter of hazel_logic until the vco bench gives a range by band.

target_count is a port here. Its register will reset to 64.

## Lock detect

up and dn are asynchronous pulses from the detector, and each is measured on its own. A pulse clocks its own delayed copy into a toggle flop, with the pulse itself as the data. If the pulse is still high when the delayed edge arrives, it lasted longer than the delay and the flop toggles. The two toggle flops cross to ref_clk through two flip-flops each, and a change is an error. An early divider edge makes a long dn pulse and a late one a long up pulse, so both signs are caught.

The delay is one segment of up to fifteen sky130_fd_sc_hd__dlygate4sd3_1 cells followed by a 16-to-1 multiplexer of five sky130_fd_sc_hd__mux4_1. A stage takes 0.39 ns at ff -40 C 1.95 V, 0.56 ns at tt and 1.07 ns at ss 100 C 1.60 V in the kit's Liberty tables, so a fixed chain cannot hold the limit over corners. We time it against ref_clk instead. Four copies of the segment in series are driven by a rising edge on a ref_clk edge, and their output is sampled on the next one. A binary search over the segment code finds the longest chain that still arrives within the 20 ns period, and a fifth probe with two of the four segments one stage longer rounds the result. The window segments then take that code, so each is a quarter of the period, 5 ns, to within half a stage. The search repeats every 40 reference cycles, and the code changes only at the end of a pass. It starts at code 8 after reset.

| corner | stage, multiplexer (ns) | code | window (ns) |
|---|---|---|---|
| tt | 0.563, 0.470 | 8 | 5.00 |
| ff | 0.392, 0.303 | 12 | 5.05 |
| ss | 1.069, 0.923 | 4 | 5.20 |

The table is from tests/rtl/lock_window_tb.sv, which gives pulse_delay those rising delays (0.1 ns input slew and about 4 fF of load in each table) and finds the shortest flagged pulse in 50 ps steps, in Verilator and Icarus. It is an RTL result. The flip-flops' clock-to-output and setup times shorten the timed period by a few hundred picoseconds, which lowers the window by a quarter of that. No gate-level or post-layout check has been run, since the logic has not been through the flow.

In synthesis all six segments (two windows and four in the timed line) must be kept (dont_touch), built from the same cells in the same order and each placed as one group. The toggle flops are clocked by the delayed pulses and need their own clock definitions in the constraints.

| rule | value |
|---|---|
| error | up or dn high for longer than the delay |
| lock | 64 cycles without error and the last count over 32 cycles within 31 to 33 |
| loss | 4 errors in the last 16 cycles while locked, or a count over 32 cycles outside 31 to 33 while locked |

A stopped divider leaves up or dn high after its last edge, so it makes one error and then no more edges to time. The count rule catches it at the end of the window in which it stopped or of the next one, so loss_of_lock rises within 40 reference cycles of the last div_clk edge. A runaway divider is caught the same way.

## Ports

| port | direction | function |
|---|---|---|
| ref_clk, div_clk | in | reference and divider output |
| up, dn | in | detector outputs, asynchronous |
| rst_n | in | asynchronous reset, released on each clock |
| enable, standby, auto_relock | in | CTRL |
| spread_en, step[7:0] | in | CTRL and SPREAD |
| pump[1:0] | in | PUMP, passed to isel. Its register will reset to 2 (Icp 50 uA), the setting at which the loop rows are met |
| trim_override, trim_code[4:0], target_count[7:0] | in | TRIM |
| band_override, band_code[4:0] | in | BAND |
| bias_en, vco_en, ilfd_en, scl_en, out_en | out | block enables |
| cp_en, pfd_rst, preset, isel[1:0] | out | pump, detector and filter |
| band[4:0], trim[4:0], boost | out | VCO band, divider trim and boost |
| mmd_run, p_next[2:0] | out | MMD hold and modulus |
| lock, loss_of_lock, cal_fail, state[3:0], attempts[1:0] | out | STATUS |

An override skips its search and its verification.

## Models

The block models in model/ are real-number SystemVerilog. The VCO period is linear in the band code between band 0 and band 31 at vmid, and the gain at the lock point is used everywhere. The ends at vmid come from the coverage ends through that gain. Each time vco_en rises the VCO starts slow and settles with one time constant, fitted to the two count windows of the ff cold start in the design review of release 0.2, W6 (2.78 us, 6.88% slow at the enable). A single pole at 0.13 MHz would leave the second window 1.3% slow rather than the 2.7% seen, so the fit is the slower one, and the bench uses it at every corner. After the 4 us wait the first band count still reads up to 1.2% slow in the model, which is under one count. A band less than 1.2% over 1.0 GHz at vmid can still be read as slow, and the search then ends one band faster, with vctl higher by up to a band step over the gain.

The divide-by-2's free rate is linear from code 0 to the ilfd bench's code and from there to code 31, through the bench's free_lowest_ghz, free_ghz and free_highest_ghz. It divides when its input is within the bench's lock range, moved in proportion to the free rate away from the bench's code, or, with boost, within 0.45 to 1.60 GHz, and otherwise runs at its free rate.

The MMD places each output edge at the interpolated crossing and takes p_next at each edge for the next period. Like the circuit, it finishes its cycle when run falls and stops with div_clk high, and after run rises its first rising edge comes on the M-th input edge. The circuit differs in two ways that no count or loop run sees: its run is retimed by an input flip-flop, so the start comes one or two input cycles later, and its cells are not reset at power-up, so the first one or two periods after the very first start can be short. The logic stops and restarts the MMD before every count and before the loop closes. The detector has a 0.2 ns reset path, and the pump an up/down mismatch. The filter is R1 7.15 k, C1 47.6 pF and C2 1.7 pF, integrated in steps of at most 0.2 ns.

Each model counts its failed assertions:

| model | assertion |
|---|---|
| ilfd_model | input within the lock range whenever the VCO drives it |
| mmd_model | modulus 8 to 15 and known, input under fmax |
| pfd_pump_model | vctl within 0.45 V to vdd - 0.45 V while the pump is on |

model/logic_harness.sv closes the loops around hazel_logic with these models, and the logic bench and the model bench's cold start both instance it. With LOOP at 0 it holds no model and takes div_clk, up and dn from the testbench, as the reset test does.

The block figures by corner are in two tables, tests/cases/model_corners.txt (VCO, divider code and step, MMD and pump) and tests/cases/model_divider.txt (the divider's free rate at both end codes, its count, largest step and lock range). `make corner-table` writes both with benches/corner_table.py from the report and run logs of a whole `signoff run` (build/signoff/hazel/), and fails on a missing run, corner or figure. The tables committed now are typed in from the release 0.2 CI run of commit 7d03740, with the 4-bit divider's codes doubled and its step halved, and must be written again from the first CI run of the 5-bit divider. The first corner table keeps the columns that benches/cold_start.py reads. The model's band does not match the vco bench's band_code, because the drawn bank is not linear in the code.

## Verification

`tests/rtl/run.sh` lints every module with Verilator (-Wall, and again with the kit's cells in the delay line) and runs the spread and unit testbenches. `tests/rtl/logic.sh` runs the closed-loop testbench (mode bench), the Icarus reset test (mode reset) or both (all, the default). It prints `failures = N` and `reset_unknown = N` and exits non-zero on a failure, a build error or a missing result line.

| case | checks |
|---|---|
| cold_tt, cold_ss, cold_ff | lock within 30 us in one attempt, trim within one step of the ilfd bench, band the last at or above 1.0 GHz, output at 1.0 GHz, no assertion, the table's largest trim step at most 4 counts |
| band_search_ss | ss with every band 18% slow: the search ends at code 0 and still locks without cal_fail |
| cal_fail | no band reaches 1.0 GHz: cal_fail after exactly three attempts |
| divider_drop | divider knocked out at the first pulse for 10.5 us, past the lock timeout: no lock while it is out of lock, although the count rule passes, and lock on attempt 2 |
| no_lock | pump stuck sinking: three lock timeouts, then cal_fail |
| detector_release | release on the falling edge after the MMD start, first edges compared under 10 ns apart, first pulse under 5 ns |
| lock_window | edges 4 ns early or late are clean, 6 ns are errors, three errors in 16 cycles keep lock and four lose it |
| slip_slow, slip_fast | a 1% slip loses lock within 40 cycles while the count rule passes |
| spread_top | spread on and off at the top, lock held, mean output 0.99748 GHz within 0.05% |
| step_with_enable | a step written with spread_en sets the first period's depth |
| relock | loss with auto_relock reruns the band search and locks again |
| standby | standby keeps the bias and codes, and leaving it locks again |
| trim_step_4 | a step of 4 counts with code 16 at 64.02 counts: the verify accepts what the search leaves and the loop locks |
| verify_59, verify_65 | the free rate moves between the search and the verify so that the verify reads target - 5 or target + 1: accepted, and the loop locks in one attempt |
| verify_58, verify_66 | as above with target - 6 or target + 2: refused three times, then cal_fail, with no band search and no lock |
| sample_4_old_step | the release 0.2 ilfd bench's tt sample 4 (code 5 at 59 counts, code 6 at 65): verify 59, lock |
| divider_stop | the divide-by-2 stops in lock: loss_of_lock within 40 reference cycles, and lock falls |
| band_wait_ff | ff with band 16 at 1.025 GHz at vmid, which the first count would read as 0.975 GHz without the wait: the band search starts 4 us after vco_en, keeps code 16 and ends at the last band at or above 1.0 GHz |

The reset test runs hazel_logic in Icarus from an unknown reset level through idle, a whole start-up to RUN with the spread on, a restart of enable and a second reset. It counts the outputs found unknown on any clock edge after reset is first asserted. The fault tests/faults/band_search_sign.patch turns the band comparison round and must fail the testbench.
