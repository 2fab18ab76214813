Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported faults they could
show. A second review of the plan later added four more cases (S1 to S4). We took each case to
the shortest simulation that would show it where the part existed, and otherwise wrote the rule
into the part's open item on the pending list (signoff/pending).

The "covered by" column names the bench and figure, the project row or the open item. A case
marked pending has no test yet, and the part that will carry the test is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the whole symmetric load on vctl the VCO gain is f/Vov, -1.1 to -2.2 GHz/V, and the
       loop sized for -0.5 GHz/V crosses over near 6 MHz with under 50 deg.
     - serious
     - Only part of each load follows the control, and the loop is sized from the gain the vco
       bench measures. The PMOS threshold here sits near vdda/2, so the control reaches its load
       devices through an NMOS follower (doc/failures/vco-control-gain.md).
     - vco bench, kvco_ghz_per_v at the lock point, held to -0.75 to -0.35 GHz/V by the vco_gain
       row at every corner
   * - R2
     - The 2 MHz target taken as the crossover gives a 3.1 MHz closed-loop bandwidth at tt and
       over 4 MHz at ss.
     - serious
     - Bandwidth is the closed-loop -3 dB frequency of the reference-to-output transfer. R1 7.15 k,
       C1 47.6 pF, C2 1.7 pF, after C1 was cut for the settling tail at ss and R1 lengthened for
       the peaking at ss with low passives (runs/loop/filter-r1-crossings.md).
     - model bench, bw_mhz, peaking_db and pm_deg (loop_bandwidth_low, loop_bandwidth_high,
       phase_margin, loop_peaking); fault filter_swap
   * - R3
     - A first detector pulse of up to 20 ns after closing drops the ILFD out of lock, and a
       count-based lock test still reports lock.
     - serious
     - The MMD is held while the loop closes and released on a reference edge (the mmd's run
       input). Lock and loss are judged by a phase window as well as the count.
     - logic bench, case divider_drop: the divider is knocked out at the first pulse and no lock is
       reported while it is out, though the count rule alone passed in 436 of 500 cycles
   * - R4
     - At ss the band search runs off code 0 and sets cal_fail although band 0 could lock.
     - serious
     - 32 bands, a binary search from code 16 and a verifying count.
     - vco bench at ss and ff (band_code, cover rows); logic bench, cases band_search_ss and
       cold_ss
   * - R5
     - No exit when lock never comes.
     - moderate
     - A 10 us lock timeout reruns from the trim search, three attempts, then cal_fail.
     - logic bench, cases no_lock (cal_fail after three attempts) and cal_fail
   * - R6
     - The ILFD's outputs sit near vdda, below a complementary converter's PMOS threshold, so no
       clock reaches the MMD.
     - serious
     - scl_to_cmos, an NMOS-input converter with AC-coupled inputs
       (doc/failures/mmd-converter-input-headroom.md).
     - mmd bench (fmax_ghz through scl_to_cmos) and ilfd bench at every corner; the loop bench
       drives the MMD through it
   * - R7
     - A modulus registered on div_clk reaches the first 2/3 cell too late.
     - moderate
     - The modulator gives p_next a cycle early and three flip-flops in mmd, clocked by the
       first cell's mod_out, apply it.
     - mmd bench, with p_next changing every cycle, at every corner
   * - R8
     - Spread-on jitter of 75 to 90 ps against the 70 ps stretch row.
     - moderate
     - The model carries the MASH term at its doubled step; the row stays open with its figure.
     - pending: random_jitter_spread, with the noise budget; a narrower loop with spread on met
       it but missed peaking at ss with low passives, so it was not kept
       (runs/model/stretch-attempts.md)
   * - R9
     - The supply-jitter budget missed vctl coupling and the buffer.
     - serious
     - Lower gain, capacitance from vctl to ground under 180 fF (41.9 fF at tt in the pump bench,
       schematic, CI run of runs/signoff/ci-release-0.1.md), MIM bottom plates on vdda. The first VCO still gave 107 ps at ss (schematic, runs/supply/attempt-1.md). Its tails
       followed the ring's common mode, the control follower lost part of vctl to body effect and
       bias nodes with capacitance to vss moved with the supply's slope. Cascoded tails with a
       capacitor to vdda, the follower's body on its source and an NMOS-pair output converter
       brought it to 11.84 ps (schematic, runs/supply/attempt-4.md and the CI run of
       runs/signoff/ci-release-0.1.md; causes in doc/failures/vco-supply-*.md).
     - supply bench, tie_pp_ps (supply_jitter at ss, supply_jitter_all at every corner)
   * - R10
     - The whole-loop run started at the start-error limit, and the ILFD's wake-up state moves it.
     - moderate
     - The ring and the divide-by-2 start from set states, and the run starts from a 3 ns error.
     - loop bench, start_err_ps (lock_start_error row)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The band is fixed at start-up and the die then warms or cools by 165 C. The case held, with
       the opposite sign to the one given: with the load bias fed by the PTAT bias current, code 16
       ran 55% faster at 125 C than at -40 C.
     - serious
     - The load bias current is the load's own Vsg over a resistor, so current and swing fall
       together (doc/failures/vco-temperature-drift.md).
     - vco_drift bench, drift_margin_mv (vco_drift row): band picked at one end, 1.0 GHz inside the
       pump's range at the other, both ways, at every corner
   * - S2
     - The pump is enabled while the MMD is held and ref_clk runs, so up is already latched when
       the loop closes. The pfd_reset bench runs the detector, pump and filter with the divider
       stopped and the reset low: vctl moves by 541 mV in 200 ns at tt (open_mv, schematic, CI run of
       runs/signoff/ci-release-0.1.md).
     - serious
     - The detector has a reset. The sequencer must hold it while the MMD is held and release it,
       with the pump, on the falling ref_clk edge after the MMD starts.
     - pfd_reset bench, held_mv (pfd_reset_hold row); logic bench, case detector_release
   * - S3
     - The lock detector cannot see a divider edge that leads: any lead up to 15 ns passes, and a
       loop slipping by 1% reports lock.
     - serious
     - Measure the widths of up and dn separately and count an error when either lasts over 5 ns.
     - logic bench, cases lock_window (4 ns clean, 6 ns an error, both signs) and slip_slow,
       slip_fast; the window is timed against ref_clk (tests/rtl/lock_window_tb.sv, 5.00 to
       5.20 ns with the kit's Liberty delays), and its gate-level check waits for the flow
       (pending: lock_detect_window)
   * - S4
     - Spread depth and profile error have no defined frequency measurement, so the rows can pass
       on the mean modulus whatever the MASH does.
     - moderate
     - One low-pass measurement bandwidth, wide enough to keep the triangle's corners, applied to
       output edges of a run with the real profile and MASH RTL.
     - model bench, spread_pct and profile_err_pct (spread_depth_low, spread_depth_high,
       spread_profile_error)

Review of release 0.1
---------------------

Release 0.1 was read as a design review, with operating points and short decks run on its
netlists. Its nineteen findings are below, each with its repair in release 0.2 and the bench
or test that covers it. The repairs were made block by block, each block's benches run at its
corners on its own, and the whole set was then run together by the CI run of release 0.2
(runs/signoff/ci-release-0.2.md), whose figures the README's results table gives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - One enable feeds beta_bias, the VCO and ilfd_bias, so the trim search (VCO off, divider
       free-running) cannot run on the chip.
     - serious
     - hazel_pll has bias_en, vco_en, ilfd_en, scl_en and out_en in place of en, as the logic
       drives them (doc/failures/top-single-enable.md). The trim search runs on the top netlist
       with vco_en low.
     - trim_top bench: trim_code equals ilfd_trim_code at tt, ss and ff, and the free rate there
       is 0.33 to 0.48 trim steps from the ilfd bench's own (trim_on_top, trim_verify_on_top)
   * - V2
     - The adaptive bias follows the supply as much as temperature and sits at a limit at two
       crossings.
     - serious
     - The replica is referred to ground like vref, and a degenerated low-threshold pair steers
       a share of the unit current that every trim branch copies. At tt the core current is 271,
       279 and 287 uA at 1.71, 1.80 and 1.89 V (was 313, 243 and 192), and the pair's share
       stays between 18 and 78% at the corners, both temperature ends and the four crossings
       (runs/ilfd/bias-repair.md, runs/crossings/ilfd.md).
     - ilfd bench: supply-step case (own rows ilfd_supply_low and ilfd_supply_high, trim held,
       vdda 5% each way) and the steered share (own rows ilfd_steer_low and ilfd_steer_high at
       both temperature ends)
   * - V3
     - The VCO's bias nodes reach the ring far harder than vctl, and their flicker puts random
       jitter several times over the row.
     - serious
     - vbp_fix reaches the loads through a 0.13 MHz low-pass, and the wider tail lowers the
       sensitivity to vbn from 9.06 to 7.94 GHz/V at tt. The replica is four cells in parallel,
       its reference branch eight units, and its 80 uA swing amplifier has a filtered tail bias
       and large pair and mirror devices. vbn is not filtered, because the replica carries about
       half of the control gain. The noise budget gives random jitter of 9.23, 11.60 and
       8.73 ps at tt, ss and ff, with 6.94, 8.01 and 6.91 ps from the bias nodes (model
       estimate from .noise and simulated sensitivities, commit ca7123d).
     - model bench, random_jitter at every corner (runs/vco/noise-attempts.md)
   * - V4
     - CI took about 186 CPU-minutes on the run records, and the vco and loop benches ran past
       their guards under load.
     - serious
     - Every bench was cut to what its rows need (runs/vco/run-time.md, runs/ilfd/run-time.md,
       runs/mmd/run-time.md, runs/pump/run-time.md, runs/loop/). The CPU time of every run is
       printed as cpu_s and summed by ``make cpu-record``.
     - the CI record of release 0.2 (runs/signoff/ci-release-0.2.md): 133.6 CPU-minutes in
       signoff with the faults, the loop bench at most 18.6 a corner
   * - V5
     - The pump current is PTAT, so Icp x Kvco spans 0.55 to 1.64 of nominal at the crossings.
     - serious
     - beta_bias sinks the pump's reference from vref across eleven res_high_po units of R1's
       size. Icp x R1 at 50 uA is 307 to 319 mV at tt, ss, ff and the four crossings (model
       bench, block figures from the schematic), and Icp x Kvco 0.81 to 1.49 of the plan's.
       The pump rows hold at tt, ss, ff and five samples (runs/pump/reference.md). In the model
       at 50 uA the loop has 1.48 to 3.25 MHz, at most 2.36 dB of peaking and at least 58.98 deg
       at the corners and crossings (runs/model/crossings.md). 37.5 uA also holds there, while
       25 uA falls to 0.87 MHz and 62.5 uA reaches 4.32 MHz at a crossing, because Kvco spans
       -0.37 to -0.82 GHz/V.
     - pump bench rows; model bench rows at the corners; crossings run outside CI and the other
       settings in pending: crossings
   * - V6
     - The VCO's fast end at ss has 12% room with 2 fF of wire on nodes that fan out to 45
       devices, and tt locks in band 8 or 9 rather than 16.
     - serious
     - The stages and the replica are a quarter wider. With 10 fF more on every ring node the
       bank covers 0.4552 to 1.164 GHz at ss, and tt locks in band 15 with code 16 at
       0.9891 GHz at vmid (vco bench, schematic, runs/vco/repairs-release-0.2.md).
     - vco bench, loaded_low_ghz and loaded_high_ghz (own rows vco_loaded_low and
       vco_loaded_high) at every corner
   * - V7
     - Band bit 0 has half its weight, so steps reach 6.1% at ss.
     - moderate
     - Bit 0 is one plate with one tie, switched on the first stage only, so it tracks bit 1
       over temperature (the ties weigh less when cold), and the low bits' plates are sized
       between the cold and hot ends. The largest step is 3.30% at tt, 3.72% at ss, 3.12% at ff
       and 3.86% at ss and -40 C (vco bench, schematic, runs/vco/crossings-attempts.md,
       doc/failures/vco-band-step-cold.md).
     - vco bench, step_pct (own row vco_band_step, at most 4%) at every corner
   * - V8
     - Both replica amplifiers are starved at ss.
     - moderate
     - Low-threshold pairs in their own wells over low-threshold mirrors. The tails carry 38.98
       and 5.52 uA at tt, 40.75 and 5.81 uA at ss and 39.8 and 5.64 uA at ff (-40 C).
     - vco bench, ota_tail_ua and bias_tail_ua at every corner
   * - V9
     - scl_to_cmos with its input stopped idles at mid-rail and can toggle the MMD.
     - moderate
     - scl_en opens the bias chain, grounds the tail gate and holds amp low, so mmd_in parks low
       (doc/failures/scl_to_cmos-idle-mid-rail.md). The MMD's run gate is armed from run and
       retimed on the input's rising edge, so it stays closed from power-up until mmd_run rises
       (doc/failures/top-divider-start-runt.md).
     - trim_top bench: scl_off_ua (0.0017 uA at tt against 160.8 uA enabled and idle), parked_v,
       and no runt on mmd_in while the divider starts, changes code and stops (scl_off_current,
       mmd_parked, enable_runts)
   * - V10
     - diff_to_cmos's tail is in triode and mirrored from an l 0.15 diode.
     - moderate
     - An l 0.5 diode at one fifth of a w 40 tail, which stays out of triode at ss; out_en cuts
       the tail and parks the output high (doc/failures/diff_to_cmos-tail-triode.md,
       diff_to_cmos-park-path.md).
     - trim_top bench, out_off_ua (out_off_current); supply bench at ss (supply_jitter,
       duty_cycle)
   * - V11
     - The loop run starts with a frequency error besides the phase step.
     - moderate
     - The loop bench measures the loop's own frequency at the searched lock point in a short
       open run and moves the preset by it, records the phase and frequency error at release,
       and the model's step response starts from them.
     - loop bench, start_freq_err_mhz and agree_pct (model_agreement)
   * - V12
     - A spread step written with spread_en in the same or the next reference cycle is ignored.
     - moderate
     - spread_en passes as many stages as step, with one cycle to spare.
     - tests/rtl/spread_tb.sv (step written in the same and the next cycle), logic bench case
       step_with_enable
   * - V13
     - Mismatch spreads the divider's free rate more than process and temperature.
     - moderate
     - Larger bias and tail devices (unit mirrors of 16 um2, tail units 1/1, the load diode four
       narrow PMOS). Over five seeds the free rate at code 8 spans 0.499 to 0.626 GHz, against
       0.505 to 0.653 GHz over process and temperature (runs/ilfd/bias-repair.md).
     - ilfd bench, the five mismatch samples of the lock-range rows at tt
   * - V14
     - mmd_fmax of 1.68 GHz at tt and ff is the search's cap, printed as a measurement.
     - minor
     - The mmd bench prints fmax_bound = 1 where every modulus divides at the top of its search,
       and the ilfd bench flags its span ends the same way.
     - mmd bench, fmax_bound; ilfd bench, lock_low_bound and the like
   * - V15
     - .ci/run installs into the system Python; a deck names the kit's path.
     - minor
     - The Python packages live in build/venv (``make venv``), and the behavioural loop deck
       reaches the kit through $PDK_ROOT.
     - .ci/run and the Makefile
   * - V16
     - A trim count near its threshold falls either side by window phase alone.
     - moderate
     - The count window starts on a restart of the divider: trim_search holds the MMD and
       releases it on the ref_clk edge that opens the window, so the count is floor(f x 1.28 us).
       The ilfd bench counts the same way, and a code is kept while the count is below 64. The
       trim_top bench opens each window 160 ns after the code changes, as the logic waits.
     - logic bench (cold starts), ilfd bench (trim_code), trim_top bench (rate_gap_steps at
       every corner, trim_on_top)
   * - V17
     - Standby cannot stop the divide-by-2 and the converters while keeping the bias.
     - moderate
     - As V1. The sequencer's STANDBY state keeps bias_en and both codes, and every other
       block now has its own enable to drop.
     - trim_top bench, standby_ua (the top with only bias_en high); logic bench case standby
   * - V18
     - The run-time plan counted no temperature points, samples or fault reruns.
     - serious
     - The budget counts every run: 3 corners for each bench, the ilfd bench's two temperature
       ends at each corner and its five samples, the pump's five samples, and each fault's
       reruns at every corner.
     - the CI record of release 0.2, which lists every run of every bench, temperature end,
       sample and fault
   * - V19
     - The two-run form leaves model_agreement no transistor step response to compare with.
     - serious
     - The loop stays a whole transistor run at every corner, from a 1.5 ns step for 70
       reference cycles, judged over its last 20, with the signed offset and slope printed.
     - loop bench, lock_err_ps, offset_ps, drift_ps_per_cycle, agree_pct

Review of release 0.2
---------------------

Release 0.2 was read as a design review, with one clean-clone CI run, the ilfd bench over 30
fixed-seed mismatch samples at each corner and a separate measurement of the divider's input
sensitivity. Fourteen findings came back (W1 to W14). The divider's three (W1, W13, W14) were
repaired first, because the logic's rules, the model and the crossings follow from it. W4 and W9
come with the drawn divider in the second part of release 0.3, and W7 and W11 with the modes in
release 0.4. Their rows stand in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - One trim step was 4.5 counts at tt and 6.2 at ff with high passives, and the verify took
       64 +- 4, so a typical part (tt sample 4: code 5 at 59 counts, code 6 at 65) ended in
       cal_fail with a working divider.
     - serious
     - ilfd_bias has a 5-bit linear DAC (68 units and 4 a step, no multiplying bit), so one step
       is 1.1 to 2.4 counts at tt, ss and ff and their samples. trim_search is 5 bits wide and its
       verify accepts target - 5 to target + 1, one step of at most 4 counts under the target up
       to the target, widened by the window phase (doc/logic.md). The 5-bit range spans a current
       ratio of 2.8 and does not reach the two passive crossings, which need about 4.1, so a wider
       DAC is still to come (signoff/pending, crossings).
     - ilfd bench: step_counts (ilfd_trim_step at both temperature ends, ilfd_trim_step_samples
       at tt, ss and ff) and trim_ok (ilfd_trim_verify, ilfd_trim_verify_samples); logic bench
       cases trim_step_4, verify_59, verify_65, verify_58, verify_66 and sample_4_old_step; the
       30-sample sweep (``make ilfd-sweep``, runs/ilfd/calibration-sweep.md)
   * - W2
     - lock_detect times up and dn, but hazel_pll brought out neither.
     - serious
     - pfd has up_mon and dn_mon, one sky130_fd_sc_hd__buf_1 each off the detector's
       flip-flops, so the pump's up and dn nets carry no new load. hazel_pll brings them out.
       Every bench loads them with lock_detect's input cells from a synthesis and 12 fF of wire.
     - loop bench: monitor_pulse_ps and monitor_errors, the widest monitor pulse and the cycles
       lock_detect's 5 ns window would mark over the judged cycles (rows monitor_pulse,
       monitor_errors); pump and pfd_reset benches rerun with the load
       (runs/pump/monitor-release-0.3.md)
   * - W3
     - The cold start and the logic bench took their blocks from a committed table, so
       model.start_us read 22.12 us at every corner.
     - serious
     - The model bench runs the cold start on the blocks it measures in the same run at that
       corner. The logic bench's tables are written by benches/corner_table.py from a whole
       signoff run (``make corner-table``) and say which run. The divider model takes its free
       rate by code and its lock range from the ilfd bench's figures.
     - model bench, start_us (cold_start row); tests/test_cold_start.py and
       tests/test_corner_table.py; logic bench
   * - W4
     - The noise budget takes the ring's device noise at the balanced crossing, where the stage
       tails drop out.
     - moderate
     - Comes with the second part of release 0.3: the ring's noise over the cycle weighted by
       the impulse sensitivity, each device's 1/f through its gate, the pump's measured on-time.
     - pending: the noise budget over the cycle (release 0.3, second part)
   * - W5
     - A stopped div_clk gave one detector error and never a loss of lock.
     - moderate
     - lock_detect also declares loss when the 32-cycle div_clk count leaves 31 to 33.
     - logic bench case divider_stop: loss_of_lock 14 reference cycles after div_clk stops, within
       the stated 40
   * - W6
     - The band search's first count came before the VCO's load bias settled (4.9% low at ff).
     - moderate
     - seq waits 200 reference cycles (4 us) after vco_en before the first band count. The VCO
       model settles with one time constant fitted to the ff readings. After the wait the first
       count still reads up to 1.2% slow, which doc/logic.md states.
     - logic bench case band_wait_ff: band 16 at 1.025 GHz would read 0.975 GHz without the wait,
       and the search ends at the right band
   * - W7
     - clk_out runs through the band search and relock at up to 1.27 GHz.
     - moderate
     - Comes with the modes in release 0.4: clk_out held low until lock and opened without a
       runt.
     - pending: modes (release 0.4)
   * - W8
     - The crossings rested on stale runs, and vco_gain was not shown out of reach.
     - moderate
     - Every block's shortest bench is run again at the four crossings on the release 0.3
       circuits by ``make crossings`` (configuration benches/crossings.toml, outside CI).
     - runs/crossings/; signoff/pending, crossings row
   * - W9
     - The MMD's arming RC drives asynchronous set and reset pins with a 300 ns ramp.
     - moderate
     - Comes with the second part of release 0.3: a logic-level arming signal.
     - pending: the MMD's run gate (release 0.3, second part)
   * - W10
     - Bench constants stood for circuit values: the pump's C1 of 68.2 pF, the ilfd bench's tap
       swing from one VCO run, the mmd bench's ideal input.
     - minor
     - The pump bench measures C1 and C2 from the corner's netlist with an AC run. The ilfd bench
       takes the tap levels and source resistance from a short VCO run at the corner. The mmd
       bench drives scl_to_cmos from the divide-by-2 under its bias.
     - tests/test_pump.py (netlist cases); pump bench at every corner; ilfd bench tap figures;
       mmd bench duty_pct and fmax_ghz (mmd_input_duty, mmd_fmax)
   * - W11
     - Standby keeps the vmid divider on, two pump settings break loop rows at crossings, and
       the bit-0 plates of VCO stages 2 and 3 can never switch.
     - minor
     - Comes with the register map and the modes in release 0.4.
     - pending: registers, modes (release 0.4)
   * - W12
     - CI had room only if the drawn divider's runs were budgeted.
     - minor
     - One budget table of every run (runs/signoff/ci-release-0.3.md). The loop bench closes
       its loop in one run instead of an open run and a closed run, and the ilfd bench simulates
       only what the rows judged in each run need. CI still took 206.4 CPU-minutes in signoff.
     - runs/signoff/ci-release-0.3.md; signoff/pending, ci_budget row while the budget is over
   * - W13
     - The trim centred the divider's free rate with its inputs at vdda, not at the running
       common mode, where the self-oscillation sat 14 to 26% off and at ss stopped.
     - serious
     - The clock pair is driven through 52 fF MIM capacitors onto a gate bias of its own, held
       at vdda through 100 kOhm, so it sees the same bias whether the VCO runs or is stopped.
       The rate at the running bias is within 0.01% of the trimmed rate.
     - ilfd bench at every corner and both temperature ends: running_gap_pct (ilfd_running_gap,
       at most 5%), running_free_ghz (ilfd_running_free), quarter_low_ghz and quarter_high_ghz at
       a quarter of the tap swing (ilfd_quarter_low, ilfd_quarter_high); vco bench rows with the
       new input load
   * - W14
     - At ss, 125 C the ring stopped below a code that mismatch moved past the target, so 5 of 30
       samples ended on a dead code and 3 started late.
     - serious
     - The latch pair is 6 um (was 4) with 25 fF timing capacitors, so the ring at ss, 125 C runs
       down to 0.07 GHz nominal. ilfd_bias's branch line settles within 80 ns of en. The ilfd bench
       starts the ring from its enable edge with the bias settled and no kick, and counts it with
       the logic's waits and window. The sweep now calibrates 30 of 30 samples at tt, ss and ff
       (29, 18 and 25 before). In 3 of 30 ss samples the ring still stops at code 0, which no
       search visits there.
     - ilfd bench: start_ns (ilfd_start, ilfd_start_samples), free_lowest_ghz (ilfd_trim_lowest,
       ilfd_trim_lowest_samples), rate_rises (ilfd_trim_rising), trim_ok; the 30-sample sweep;
       signoff/pending, ilfd_ring_lowest_code
   * - W15
     - Found later: no document named the pump setting of the loop rows.
     - minor
     - The README and the logic note name pump = 2 (50 uA) as the setting and reset value.
     - model bench at pump = 2; runs/crossings/model.md
