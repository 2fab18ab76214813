# Whole transistor loop: run time in release 0.2

The loop bench spends almost all of its time in the closed run, about 1.46 us of the whole PLL on
transistors with a 1.5 ns phase step and 70 compared reference cycles after release. We profiled
that run with ngspice's rusage, tried solver settings on a short window of it, and kept a 25 ps
step limit with looser absolute tolerances. The step response, its length and the judged window
are unchanged.

## Where the time goes

Devices in hazel_pll, with the kit cells expanded (some MOSFETs are wired as capacitors). The
bench adds the reference buffer (sky130_fd_sc_hd__buf_4, 10 MOSFETs).

| block | MOSFETs | other devices |
|---|---|---|
| beta_bias | 27 | 5 |
| pfd | 100 | 4 |
| charge_pump | 68 | 2 |
| loop_filter | 6 | 6 |
| vco | 180 | 37 |
| diff_to_cmos | 10 | 3 |
| clkbuf_16 | 40 | 0 |
| ilfd_bias | 34 | 2 |
| ilfd_core | 20 | 9 |
| scl_to_cmos | 14 | 10 |
| mmd | 210 | 15 |
| total | 709 | 93 |

In the closed run at tt with the 20 ps limit, the limit set every time point (11074 points in 220
ns, 52 rejected) and ngspice took 4.27 Newton iterations a point. Device load took 75% of the
transient time, the KLU factorization 10% and the solves 3%. Lowering the cost therefore means
fewer time points or fewer iterations a point.

The CPU time of one iteration depended more on the machine's load than on any setting. The same
deck took 1.95 ms an iteration at a load average near 2 and 3.8 ms near 7, with the other
engineers' runs on the eight cores. The attempts below are compared by time points and Newton
iterations, which do not depend on the load.

## Short-window attempts

Each attempt ran the bench's own open-run and closed-run decks at tt, from the codes of the
release 0.2 CI run (trim 8, band 9, lock point 0.9004 V, gain -0.5995 GHz/V), and ended the
closed run 8 compared cycles after release. The preset was moved by each attempt's own open run,
as in the bench. The phase errors of the 8 cycles are compared with those of the baseline. The
script was a development copy of the bench's decks and is not committed.

| attempt | step limit | options | open-run iterations | closed-run points | closed-run iterations | open-run frequency error (MHz) | largest phase-error change (ps) | CPU s | outcome |
|---|---|---|---|---|---|---|---|---|---|
| baseline | 20 ps | | 15088 | 11074 | 47272 | 2.564 | | 229.1 | |
| tolerances | 20 ps | abstol=1e-10 vntol=1e-5 | 14738 | 11074 | 46139 | 2.564 | 0.05 | 307.3 | |
| tolerances | 20 ps | abstol=1e-9 vntol=1e-5 | 14487 | 11074 | 45415 | 2.564 | 0.1 | 304.6 | kept |
| relative tolerance | 20 ps | reltol=2e-3 | 14571 | 11006 | 46061 | 2.534 | 3.4 | 259.4 | rejected |
| step limit | 40 ps | | 10025 | 6234 | 31665 | -1.179 | 24.8 | 192.0 | rejected |
| step limit, tight truncation | 40 ps | trtol=1 | 22265 | | | | | | stopped |
| step limit | 30 ps | abstol=1e-9 vntol=1e-5 | 11320 | 7906 | 35986 | 1.023 | 14.7 | 216.5 | whole runs |

CPU s is that of the open run and the 220 ns closed run together. It rose for the tolerance
attempts only because they ran while the machine was busiest.

- The absolute tolerances barely matter, because the node voltages, not the currents, end the
  iterations. They take 4% of the iterations off with no visible change, so they were kept.
- A larger step limit slows the ring by its integration error (0.15% at 30 ps, 0.37% at 40 ps).
  The open run uses the same limit, so the preset takes that error out, and the frequency error
  at release stayed under 0.25 MHz in every attempt.
- At 40 ps the phase errors drifted away from the baseline cycle by cycle, up to 25 ps by the
  eighth. At 30 ps they sat 9 to 15 ps above it from the second compared edge on and did not
  grow, so whole runs were made to judge it on the bench's own figures.
- trtol=1 at 40 ps rejected 1692 of 5632 open-run points and took more iterations than the
  baseline, so it was stopped after the open run.
- At 30 ps the closed run took 24% fewer iterations and the open run 25% fewer.
- 25 ps was not tried on the short window. It was run whole at ff after the 30 ps runs, and
  then at tt and ss.

## Whole runs

    signoff sim loopa.toml loop --corner tt --samples 0 -j 1 --out build/dev/so/loopA_tt

at each corner, each run in its own copy of the tree at its commit, so that later edits could not
reach a running bench. loopa.toml is a development configuration with the library, spice init and
loop bench of signoff/hazel.toml. The 20 ps runs are of commit eded04d (the bench of the CI run),
the 30 ps runs of commit c6e31eb and the 25 ps runs of commit bc537bd. Both use abstol=1e-9 and
vntol=1e-5. All figures are from the schematic.

| corner | step limit | commit | vctl preset (V) | preset_freq_err_mhz | start_err_ps | start_freq_err_mhz | lock_err_ps | offset_ps | drift (ps/cycle) | power_mw | agree_pct | codes_cpu_s | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 ps | eded04d | 0.9048 | 2.559 | 1423.5 | 0.012 | 56.2 | -39.6 | 1.426 | 4.026 | 6.49 | 57.6 | 944.5 |
| tt | 30 ps | c6e31eb | 0.9020 | 0.928 | 1418.8 | 0.010 | 56.7 | -36.8 | 1.554 | 4.028 | 6.58 | 57.9 | 787.7 |
| tt | 25 ps | bc537bd | 0.9036 | 1.884 | 1420.1 | -0.045 | 54.0 | -36.0 | 1.547 | 4.027 | 6.55 | 53.7 | 747.1 |
| ss | 20 ps | ed8f2da (CI) | | | 1427.2 | | 67.8 | | | 3.328 | 9.17 | | 1697.6 |
| ss | 30 ps | c6e31eb | 0.8744 | 0.553 | 1426.9 | 0.010 | 64.5 | -48.7 | 1.428 | 3.330 | 9.05 | 64.2 | 737.3 |
| ss | 25 ps | bc537bd | 0.8757 | 1.253 | 1429.1 | -0.025 | 68.3 | -53.3 | 1.504 | 3.329 | 9.03 | 59.9 | 690.8 |
| ff | 20 ps | eded04d | 0.9575 | 2.993 | 1435.3 | -0.004 | 29.1 | -16.0 | 0.843 | 4.815 | 6.98 | 73.3 | 1095.5 |
| ff | 30 ps | c6e31eb | 0.9550 | 1.404 | 1435.7 | -0.156 | 23.7 | -9.1 | 0.641 | 4.818 | 7.24 | 58.3 | 907.1 |
| ff | 25 ps | bc537bd | 0.9562 | 2.162 | 1437.7 | 0.074 | 29.4 | -12.2 | 1.451 | 4.817 | 7.02 | 70.0 | 894.0 |

The start codes were the same in every run: trim 8, band 9 and lock point 0.9004 V at tt, trim 6,
band 3 and 0.8733 V at ss, trim 11, band 23 and 0.9528 V at ff. The 20 ps runs of eded04d give
the figures of the CI run to the last digit, so the CI run stands for the 20 ps run at ss, which
was not repeated. Its CPU time is not comparable with the others (see below).

Against the 20 ps runs the figures moved:

| corner | step limit | start_err_ps | lock_err_ps | agree_pct |
|---|---|---|---|---|
| tt | 30 ps | -4.7 | +0.5 | +0.09 |
| ss | 30 ps | -0.3 | -3.3 | -0.12 |
| ff | 30 ps | +0.4 | -5.4 | +0.26 |
| tt | 25 ps | -3.4 | -2.2 | +0.06 |
| ss | 25 ps | +1.9 | +0.5 | -0.14 |
| ff | 25 ps | +2.4 | +0.3 | +0.04 |

The limits are a start error of at least 1000 ps, a lock error of at most 100 ps and an agreement
of at most 20%. At 25 ps every figure moved by at most 2.2% of its limit and power by 1 uW at
most. At 30 ps the lock error at ff moved by 5.4% of its limit. It is set by the first two cycles
of the judged window, where the tail of the response still falls by a few picoseconds a cycle,
and the larger step adds scatter there: about a straight-line trend the errors of the judged
window spread by 7.6 (tt) and 8.1 ps (ff) peak to peak at 20 ps, and by 12.8 (tt), 9.0 (ss) and
12.2 ps (ff) at 30 ps. At ff the 30 ps run steps by 10 ps between the second and third judged
cycles, where the 20 ps run falls smoothly. At 25 ps the spread is 6.9 (tt), 3.7 (ss) and 10.0 ps
(ff). Cycle by cycle the errors at ff differ from those of the 20 ps run by up to 22.2 ps in the
first 20 cycles and 14.0 ps in the judged window at 30 ps, and by up to 17.5 and 11.7 ps at 25
ps. At tt the runs differ by up to 9.5 ps at 30 ps and 5.7 ps at 25 ps. The lock error and the
agreement each rest on a single cycle, so they can move by up to these amounts, although at ff
and 25 ps they moved by 0.3 ps and 0.04 points.

At ff the 30 ps run rejected 2821 of 53798 closed-run points and took 5.27 iterations a point
(ss: 393 of 49606 and 4.33). At 25 ps ff rejected 2223 of 62319 points at 4.86 iterations a
point, so its closed run took only 7% more iterations than at 30 ps (303013 against 283368). The
25 ps runs at tt and ss took 268752 and 240534 closed-run iterations (61504 and 58907 points).
With figures that stay close to the 20 ps bench at every corner, 25 ps is what the bench now
uses.

The runs shared the machine with other engineers' simulations at load averages of about 6 (30 ps
runs) and 3 to 5 (20 ps and 25 ps runs). Against the 20 ps runs of the same hour the 25 ps bench
took 21% less CPU time at tt (944.5 to 747.1 s) and 18% less at ff (1095.5 to 894.0 s). At ss it
took 690.8 s.

## Against the budget

The CI run of release 0.2 charged the 20 ps bench 29.4 (tt), 28.3 (ss) and 33.0 CPU-minutes (ff),
1.8 to 1.9 times what the same bench took here. The other benches show the same: supply took 2.0
to 2.5 times and mmd at ss 2.2 times their CPU time of these runs. With up to eight runs side by
side each run's CPU time grows, so a CI run's CPU-minutes depend on how many runs share the
machine. At the CI run's factor (1.87 at tt, 1.81 at ff and their mean at ss) the 25 ps bench
would take about 23.2 (tt), 21.2 (ss) and 26.9 CPU-minutes (ff) in a run like it, about 19 CPU-
minutes less than the 90.7 of that run. Under that load ff stays just over the 25-minute cap, and
the next CI run must show where it lands (open item loop_run_time). On the shared machine it took
11.5 to 14.9 CPU-minutes a corner.