# Divider calibration over 30 mismatch samples

The sweep runs the start-up search alone, as the chip runs it, over 30 fixed-seed mismatch
samples at each of tt (1.80 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). The divider is
enabled with beta_bias settled and trim at the search's first code, the first window opens
16 + 8 + 6 reference cycles after the enable edge, each later code waits 8 + 6 cycles, and the
count is the fin edges of a 64-cycle window over M = 10 (runs/ilfd/run-time.md gives how the bench
takes it from the edges). A sample calibrates when its verifying count is accepted by the logic,
target - 5 to target + 1 (59 to 65). The figures are from the schematic.

    make ilfd-sweep          # ILFD_CALIBRATION=only signoff sim signoff/hazel.toml ilfd --corner tt,ss,ff --samples 30

## Before: release 0.2 circuits

Circuits of commit 575b6c3 (4-bit trim, search from code 8), calibration code of commit 8b7ced9
with four trim bits, run from a copy of the project under build/before_project with
`-j 2`, 23:50 to 00:30 UTC. Two runs stopped on a bench fault (the calibration's stop time was
compared with wrdata's seven-digit time, fixed in commit 53961d1) and were run again with the fix
on the header, netlist and .spiceinit that signoff had used for them (45.3 and 84.6 CPU s).

| corner | calibrated (59 to 65) | with release 0.2's 64 +- 4 | CPU s a run, mean and largest |
|---|---|---|---|
| tt | 29 of 30 | 24 of 30 | 43.1, 47.1 |
| ss | 18 of 30 | 18 of 30 | 62.2, 120.7 |
| ff | 25 of 30 | 23 of 30 | 49.6, 57.8 |

Failing samples, with their trials as code (count):

| sample | trials | cause |
|---|---|---|
| tt 13 | 8 (58), 12 (95), 10 (78), 9 (69), 8 (58) | step of 11 counts from code 8 to 9, where the 2.5 times multiplier scales the step |
| ss 2 | 8 (0), 12 (88), 10 (78), 9 (72), 8 (0) | ring stops at code 8 and runs at 0.56 GHz at code 9 |
| ss 3 | 8 (0), 12 (101), 10 (92), 9 (0), 9 (0) | ring stops at codes 8 and 9 |
| ss 7 | 8 (82), 4 (0), 6 (75), 5 (72), 4 (0) | ring stops at code 4 and runs at 0.57 GHz at code 5 |
| ss 10 | 8 (0), 12 (102), 10 (92), 9 (0), 9 (0) | ring stops at codes 8 and 9 |
| ss 11 | 8 (79), 4 (0), 6 (0), 7 (77), 6 (0) | ring stops at codes 4 and 6 |
| ss 12 | 8 (0), 12 (97), 10 (87), 9 (81), 8 (0) | ring stops at code 8 |
| ss 14 | 8 (79), 4 (0), 6 (72), 5 (68), 4 (0) | ring stops at code 4 |
| ss 16 | 8 (0), 12 (98), 10 (0), 11 (94), 10 (0) | ring stops at codes 8 and 10 |
| ss 17 | 8 (0), 12 (98), 10 (89), 9 (83), 8 (0) | ring stops at code 8 |
| ss 26 | 8 (83), 4 (0), 6 (76), 5 (0), 5 (0) | ring stops at codes 4 and 5 (run again after the bench fault) |
| ss 27 | 8 (77), 4 (64), 2 (0), 3 (0), 3 (0) | ring stops at codes 2 and 3 |
| ss 28 | 8 (82), 4 (0), 6 (75), 5 (71), 4 (0) | ring stops at code 4 |
| ff 2 | 8 (58), 12 (92), 10 (76), 9 (68), 8 (58) | step of 10 counts from code 8 to 9 (run again after the bench fault) |
| ff 8 | 8 (64), 4 (45), 6 (54), 7 (59), 7 (58) | step of 5 counts from code 7 to 8, and the verify read one count lower |
| ff 10 | 8 (73), 4 (53), 6 (64), 5 (58), 5 (58) | step of 6 counts from code 5 to 6 |
| ff 13 | 8 (57), 12 (91), 10 (75), 9 (66), 8 (57) | step of 9 counts from code 8 to 9 |
| ff 19 | 8 (58), 12 (93), 10 (77), 9 (68), 8 (58) | step of 10 counts from code 8 to 9 |

At ss every failing sample has a code at which the ring does not run, while the codes above it
run at 0.56 GHz and more: the ring stops well above the target, as design review W14 describes.
At tt and ff the failures are trim steps larger than the verify window, three of them just above
code 8, where the multiplier makes every step 2.5 times larger (W1).

## After: release 0.3 circuits

Circuits of commit 21a54aa (5-bit linear trim, search from code 16), bench of commit ef0c325 for
the first six ss samples and the two ss temperature runs, and of commit 9413997 (or later, with
no change to the search) for the rest. 9413997's calibration-only mode leaves out the tap run
and the extra counts but runs the same search. ss was run alone first, then tt and
ff, each with `-j 2`:

    ILFD_CALIBRATION=only signoff sim signoff/hazel.toml ilfd --corner ss --samples 30 -j 2 --out build/signoff/sweep_after_ss
    ILFD_CALIBRATION=only signoff sim signoff/hazel.toml ilfd --corner tt,ff --samples 30 -j 2 --out build/signoff/sweep_after_ttff

| corner | calibrated (59 to 65) | verifying counts | free rate at the picked code (GHz) | codes picked | CPU s a run, mean and largest |
|---|---|---|---|---|---|
| tt | 30 of 30 | 61 to 63 | 0.4806 to 0.4989 | 2 to 24 | 59.4, 66.9 |
| ss | 30 of 30 | 62 to 63 | 0.4880 to 0.5000 | 2 to 19 | 66.4, 97.0 |
| ff | 30 of 30 | 61 to 63 | 0.4841 to 0.4993 | 6 to 27 | 59.9, 65.6 |

Every sample calibrates, and no ring stopped at any code that a search visited. The samples use
the range from code 2 (tt sample, ss sample 20) to code 27 (ff), so two codes are left at the
bottom and four at the top. In ss sample 20 code 2 counts 63 and code 3 counts 64, so code 0 runs
near 0.47 GHz there, above the 0.45 GHz that ilfd_trim_lowest asks of the five samples in CI.
A centre branch two or three steps smaller (60 or 56 units instead of 68) would even out the two
ends. It was not tried in this release for lack of time.

## Code 0 in every ss sample

The sweep does not count code 0 unless a search reaches it, so code 0 was run on its own in each
ss sample of the after sweep: the bench's Calibration class of commit 822c752 on the header,
netlist and .spiceinit that signoff wrote for that sample, enabled at code 0 and counted from
600 ns after the enable edge (30 runs, 513 CPU s in all, one at a time).

| ss sample | code picked by the sweep | code 0 (GHz) |
|---|---|---|
| 19 | 6 | stopped |
| 20 | 2 | stopped |
| 30 | 8 | stopped |
| 27 | 3 | 0.4496 |
| the other 26 | 2 to 19 | 0.2841 to 0.4084 |

In three samples of thirty the ring does not run at code 0, although each of them calibrates,
because its search stays at codes that run. Sample 30, stepped down in one run from code 8
(81.1 CPU s), runs at 0.4973, 0.4777, 0.4546, 0.4400, 0.4280 and 0.4152 GHz at codes 8, 6, 4, 3,
2 and 1 and stops at code 0 with 142 uA in the core, so its ring stops near 0.41 GHz, only 17%
under the target.
This is the W14 mechanism, made rarer but not removed by the 6 um latch pair
(doc/failures/ilfd-ring-stops-mismatch.md). tt and ff were not screened.
