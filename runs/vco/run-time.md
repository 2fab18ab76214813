# Run time of the oscillator benches

We ran `signoff sim signoff/hazel.toml BENCH --corner CORNER --samples 0` for the vco, vco_drift
and supply benches at tt, ss and ff on commit 848c3ab, on the schematic. The commits after it
change comments, tests and the tuning plot only. Two runs went at a time on the shared eight-core
machine, whose load average stood at 6 to 8 from other work. cpu_s is the figure each bench
printed. The time points are the lines of every waveform the bench wrote, so they do not depend on
the load.

## What changed in the benches

- The vco bench measures each band at three control points (0.45 V, vmid and vdd - 0.45 V) rather
  than five. The frequency falls monotonically with vctl, so the ends give the band's range and
  vmid gives the step. The bench now fails if any band does not fall across the three points.
- The transient operating point is solved once for each temperature by gmin stepping (about 2200
  iterations) and kept as a .nodeset. Later operating points converge in 8 to 30 Newton
  iterations.
- The runs go to an interactive ngspice session, which reads the netlist (3 to 5 s) once rather
  than once a run. vco_drift opens three, because it keeps only one open at a time.
- Table runs go from fast to slow. Each run is sized from the code before it, with the period
  that each band bit adds taken from the single-bit codes, so it gets 50 steps a cycle at its fast
  end with a 1.5% margin. Search runs are sized from a line through the codes already measured.
- A run that turns out too short or too coarse is sized again from what it saw and rerun once.
  None was rerun in the runs below.

The measurement windows are those of release 0.1 wherever a figure depends on them. The vco
table takes 4 periods from the second rising crossing after the kick (release 0.1 took 5 there).
The vco lock and gain runs, and every search and lock run of vco_drift and supply, keep the
settling time and run length that release 0.1's spans gave them. The supply ripple and quiet runs
are unchanged apart from the time step (200 steps a cycle at 1.02 times the locked rate, against
1.2 before). They now run in one ngspice run, which starts Newton from the search's operating
point.

## CPU time

Release 0.1's figures are the idle-machine run of the vco bench at tt and the CI job times under
light load (Notes on the tools and the kit, section Run time).

| bench | target (s) | release 0.1 (s) | tt cpu_s | ss cpu_s | ff cpu_s | time points a corner |
|---|---|---|---|---|---|---|
| vco | 180 | 1760 at tt, over 1800 a corner in CI | 440.1 | 407.7 | 472.7 | 34 600 to 34 900 |
| vco_drift | 120 | about 480 a corner | 197.2 | 194.5 | 199.0 | 14 400 to 14 600 |
| supply | 180 | about 720 a corner | 484.4 | 446.8 | 383.0 | 37 100 to 37 300 |

None of the three benches meets its target on this machine. The vco bench is 3.7 to 4.3 times
faster than release 0.1, vco_drift about 2.4 times and supply 1.5 to 1.9 times.

For scale, the first transient of release 0.1's vco bench at tt (3063 points), which took 27.8 s
on the idle machine, took 30.9 to 37.0 s during these runs. Release 0.1's vco bench itself, run
at tt in a copy of the worktree beside these runs, was stopped by signoff's 30-minute guard after
its 160-point table.

## Why the targets are out of reach

At 50 steps a cycle a time point of the vco deck costs about 3.9 Newton iterations of 2.3 to 3 ms
each, so one cycle costs 0.45 to 0.6 s. Every table point must run to the sixth rising crossing
(about 6.3 periods with its margins) to stay within release 0.1's resolution, and the bench needs
96 table points and 5 or 6 lock and gain points. That is about 34 000 time points, or 300 to
450 s. The supply bench's ripple and quiet runs alone hold 30 000 points at 200 steps a cycle, at
about 3 iterations of 3.9 ms each (the deck also holds the pump and filter), or about 350 s.

We measured the other ideas before dropping them:

| idea | what we saw |
|---|---|
| several vctl settings in one transient | after a step from 0.45 to 0.9 V (code 16, tt) the period swung from 1104 to 1073 and back to 1089 ps over seven cycles, because the replica loop rings |
| several band codes in one transient | after a switch from code 0 to code 8 at vmid the period still moved by 0.16% from the fourth cycle to the fifth |
| device bypass (with abstol at 100 pA) | gmin stepping converged to a false operating point (the enable inverter's output at 0.78 V with its input high) |
| looser reltol, abstol or vntol | under 5% fewer iterations |
| fewer periods in the table window | 3 periods from the second crossing move the table by 0.13 to 0.38% from release 0.1 |

A shorter first batch and the cheap operating point are in the benches above.

## Figures

Release 0.1's figures are from the CI run of release 0.1. Its step_pct and f16_ghz at tt come
from the waveforms of our rerun of release 0.1's vco bench, whose table gives the CI record's
cover, overlap and band figures exactly. They were not kept for ss and ff, where the review of
release 0.1 (V7) gives a largest step of 6.1% at ss.

| bench | figure | tt 0.1 | tt now | ss 0.1 | ss now | ff 0.1 | ff now |
|---|---|---|---|---|---|---|---|
| vco | cover_low_ghz | 0.5218 | 0.5211 | 0.4246 | 0.4242 | 0.6881 | 0.6877 |
| vco | cover_high_ghz | 1.4739 | 1.4734 | 1.2312 | 1.2315 | 1.8438 | 1.8447 |
| vco | overlap_pct | 690.7 | 692.3 | 421.4 | 422.3 | 1022.4 | 1020.7 |
| vco | step_pct | 4.81 | 4.80 | not kept | 6.10 | not kept | 3.91 |
| vco | f16_ghz | 0.8457 | 0.8449 | not kept | 0.6784 | not kept | 1.1042 |
| vco | band_code | 8 | 8 | 3 | 3 | 23 | 23 |
| vco | lock_vctl_v | 0.9311 | 0.9302 | 0.8734 | 0.8725 | 0.9528 | 0.9520 |
| vco | kvco_ghz_per_v | -0.5984 | -0.5995 | -0.5192 | -0.5184 | -0.6352 | -0.6354 |
| vco_drift | drift_margin_mv | 419.5 | 420.4 | 369.5 | 370.9 | 394.0 | 394.7 |
| supply | tie_pp_ps | 9.90 | 9.90 | 11.84 | 11.86 | 12.75 | 12.80 |
| supply | duty_pct | 49.10 | 49.10 | 49.26 | 49.26 | 49.29 | 49.29 |

Every row of the three benches is met at every corner, as in release 0.1.

We take the measurement's resolution from release 0.1's own behaviour:

- A band frequency moves by 0.06 to 0.16% between a window of 4 and of 5 periods, because the
  ring's bias still settles after the kick. Release 0.1 itself used 4 periods on 4 of its 160
  points at tt. The table's frequencies sit 0.04 to 0.19% below release 0.1's at tt, which also
  takes in the coarser step (50 steps a cycle against 61 to 68).
- The lock search stops within 2 MHz of 1.0 GHz, that is within 3 to 4 mV of vctl. lock_vctl_v
  and drift_margin_mv agree to within 1.5 mV, and kvco_ghz_per_v to within 0.2%. The supply
  search picks the bands that release 0.1's loop bench picked (9, 3 and 23), and tie_pp_ps
  agrees to within 0.05 ps.
- The step at vmid is 4.8% at tt, so a 0.1% shift in frequency moves overlap_pct by about 2% of
  its value. The overlaps agree to within 0.3%.

The band picked at vmid can depend on the window. At tt, code 9 runs at 0.998 GHz at vmid over the
table's window and at 1.002 GHz over the supply search's longer window, so the vco bench picks
band 8 while the supply search (and release 0.1's loop bench) picks band 9. At -40 C code 9 is
within 0.04% of 1.0 GHz over release 0.1's window. This is why vco_drift and supply keep those
long windows. With the table's window, vco_drift picked band 8 at -40 C and printed 400.0 mV at
tt.
