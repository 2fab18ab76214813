# mmd bench driven by the divide-by-2

The mmd bench drove scl_to_cmos from ideal pulse sources, so mmd_input_duty could not see the
divider's own duty. It now drives scl_to_cmos from ilfd_core under ilfd_bias (with beta_bias),
fed at twice the MMD's input frequency by a sine between the VCO tap's levels at the corner
through 2.4 kOhm. The levels come from a short run of the vco bench's circuit at band 31 and
vmid in the same bench run. The duty run (0.40 GHz at the MMD, M = 10) sets the mid trim code
without boost, and the fmax runs set the top code with boost. Every run checks that each
divide-by-2 output period after the release of run lasts two tap periods, and a run where it does
not counts as a failure at that frequency and is printed as the divide-by-2's
(fmax_fail_divider = 1). The ideal source stays for the cold-start model's MMD bound.

## Runs

All on the schematic, with `signoff sim signoff/hazel.toml mmd --corner CORNER --samples 0 -j 1
--out build/signoff/NAME`, at most two at a time. Other engineers' simulations shared the machine
(load average about 6.5), so the CPU times are high against an idle machine.

| run | commit | corner | counting runs (GHz) | fmax_ghz | fmax_fail_ghz | duty_pct | converter_ua | divider_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| dev_mmd_tt | 8cb7e95 | tt | 1.68 | 1.68, bound | | 50.78 | 116.3 | 63.4 | 160.9 |
| r_mmd_ss | 8cb7e95 | ss | 1.68, 0.80, 1.24, 1.02 | 1.02 | 1.24, divide-by-2 | 50.43 | 100.0 | 61.9 | 275.9 |
| r_mmd_ff | 8cb7e95 | ff | stopped by hand in its first counting run | | | | | | 1257 |
| s_mmd_ff | bcc565e | ff | 1.68 | 1.68, bound | | 50.50 | 145.3 | 67.0 | 164.6 |
| s_mmd_tt | bcc565e | tt | none: the duty run saw too few div edges | | | | | | 29.4 |
| t_mmd_tt | dddaeb8 | tt | 1.68 | 1.68, bound | | 50.77 | 116.3 | 63.5 | 170.9 |
| t_mmd_ss | dddaeb8 | ss | 1.68, 0.80, 1.24, 1.02 | 1.02 | 1.24, divide-by-2 | 50.39 | 99.9 | 61.6 | 381.0 |
| t_mmd_ff | dddaeb8 | ff | 1.68 | 1.68, bound | | 50.57 | 145.3 | 67.0 | 183.1 |

cpu_s is the bench's own line, and for the two runs that did not finish the user time that
/usr/bin/time gave. dev_mmd_tt ran on the working tree that became commit 8cb7e95. The tap levels
were 0.707 to 1.659 V at tt, 0.723 to 1.578 V at ss and 0.753 to 1.715 V at ff. The rows of dddaeb8
are the bench's figures:

| row | tt | ss | ff |
|---|---|---|---|
| mmd_fmax (at least 0.8 GHz) | above 1.68 GHz | 1.02 GHz | above 1.68 GHz |
| mmd_input_duty (own, 45 to 55%) | 50.77 % | 50.39 % | 50.57 % |

With the ideal source, release 0.2's CI run gave 1.24 GHz at ss and duties of 50.62, 50.31 and
50.07%.

## Failed runs

- r_mmd_ff: the operating point of the boosted divide-by-2 at ff and -40 C failed every
  convergence aid and fell back to a transient operating point. Fixed by rshunt in commit
  bcc565e (doc/failures/mmd-bench-divider-operating-point.md).
- s_mmd_tt: with rshunt the first div edge at tt came 7 input cycles after run rose, and the duty
  run ended one div edge short of the three it counts after the two it skips. The duty run now
  lasts for the skipped edges too (commit dddaeb8).

## The search at ss

At ss the bench no longer reaches its span. The divide-by-2 does not divide 3.36 or 2.48 GHz, so
the counting runs at 1.68 and 1.24 GHz fail before the MMD can be judged, and fmax_ghz is 1.02 GHz,
the passing end of the last step. The MMD alone divided every modulus up to 1.405 GHz there
(runs/mmd/run-time.md). A development run on commit 8cb7e95 with the tap levels of band 0 at vmid
(0.695 to 1.608 V) failed at 2.48 GHz in the same way. In the ilfd bench's own deck (tap levels of
1.20 to 1.64 V, a start kick), the divide-by-2 at ss divided 2.48 GHz and failed at 3.36 GHz at
code 15, with and without boost, so its top rate depends on the tap's common mode. The chip
never drives the MMD above about 0.80 GHz (1.60 GHz at the VCO), and the row is met with margin.

## Run time

The bench stays within about 5 CPU-minutes a corner at tt and ff (2.8 to 3.1). At ss it took 4.6
CPU-minutes on commit 8cb7e95 and 6.4 on dddaeb8, where the machine was busier and the duty run
slightly longer. Two of its five simulations at ss are spent where the divide-by-2 fails.

## Not run

The bench was not run at the crossings or with mismatch samples here. The tap's source
resistance is still the tt figure of the ilfd bench, not measured at the corner.
