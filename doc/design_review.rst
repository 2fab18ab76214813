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
     - Bandwidth is the closed-loop -3 dB frequency of the reference-to-output transfer. R1 6.5 k,
       C1 68 pF, C2 1.7 pF.
     - pending: the model bench (loop_bandwidth_low, loop_bandwidth_high, phase_margin,
       loop_peaking)
   * - R3
     - A first detector pulse of up to 20 ns after closing drops the ILFD out of lock, and a
       count-based lock test still reports lock.
     - serious
     - The MMD is held while the loop closes and released on a reference edge (the mmd's run
       input). Lock and loss are judged by a phase window as well as the count.
     - pending: the sequencer and lock_detect, with their logic-bench cases
   * - R4
     - At ss the band search runs off code 0 and sets cal_fail although band 0 could lock.
     - serious
     - 32 bands, a binary search from code 16 and a verifying count.
     - vco bench at ss and ff (band_code, cover rows); model cold starts pending
   * - R5
     - No exit when lock never comes.
     - moderate
     - A 10 us lock timeout reruns from the trim search, three attempts, then cal_fail.
     - pending: the sequencer and its logic-bench case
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
     - pending: the model bench (random_jitter_spread)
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
     - pfd_reset bench, held_mv (pfd_reset_hold row); the sequencer's part is pending
   * - S3
     - The lock detector cannot see a divider edge that leads: any lead up to 15 ns passes, and a
       loop slipping by 1% reports lock.
     - serious
     - Measure the widths of up and dn separately and count an error when either lasts over 5 ns.
     - pending: lock_detect, with cases for both signs of phase error and a 1% slip each way
   * - S4
     - Spread depth and profile error have no defined frequency measurement, so the rows can pass
       on the mean modulus whatever the MASH does.
     - moderate
     - One low-pass measurement bandwidth, wide enough to keep the triangle's corners, applied to
       output edges of a run with the real profile and MASH RTL.
     - pending: the model bench (spread_depth_low, spread_depth_high, spread_profile_error)
