# Divider for release 0.3: design attempts

These are the attempts behind the release 0.3 divider (design review of release 0.2, W1, W13 and
W14). Every figure is from the schematic. The scratch runs used the ilfd bench of the commits
named below, started by hand with signoff's environment (SIGNOFF_HEADER written from the corner's
model, resistor and capacitor files, SIGNOFF_NETLIST the cells concatenated), one ngspice thread
each. The calibration counts as the chip does: enable edge with the bias settled, 320 ns before
the first trial, 280 ns after each code, and the count taken from 25 fin edges at the opening of
the window when the ring runs steadily through it (runs/ilfd/run-time.md).

Scratch runs at ss and ff made before 00:06 UTC read the typical resistor and capacitor parameter
files by mistake. None of their figures is quoted here or in the failure notes. The scratch runs
also lacked signoff's .spiceinit (ngbehavior=hsa among others), which changes the mismatch draws
but not the nominal figures: the scratch run of C2 at ss, 125 C gave 0.3736 GHz at code 0 and
signoff's run 0.3737 GHz. The figures that the rows judge are those of the signoff runs in
runs/ilfd/release-0.3-runs.md.

## Input bias (W13)

The release 0.2 core with 52 fF MIM from each tap onto a gate held at vdda through 100 kOhm of
res_high_po, and the release 0.2 bias, bench of commit 8b7ced9 at tt, 27 C:

| case | figure | CPU s |
|---|---|---|
| calibration | code 6, count 62, 0.4914 GHz | 56.4 with the three runs below |
| quarter of the 0.44 V tap swing, code 6 | divides at 0.90 (after the 22-cycle settle), 1.00 and 1.10 GHz | |

The gate bias was kept at vdda: the stopped VCO then leaves the ring exactly where release 0.2
trimmed it, and the running one moves only the AC part of the gate voltage. The free rate with the
taps at the running common mode is the same as with the taps at vdda to the bench's resolution
(running_gap_pct 0.00 in every run below).

## Ring (W14)

Free rates at codes 0, 16 and 31 of the 5-bit bias (20 units, 68 on the centre branch, 4 a step,
pull-down 8 times steer), three cores with the input coupling, bench of commit 8b7ced9, counted
from the enable edge with the logic's waits:

| core | ss, 125 C, 1.71 V (GHz) | ff, -40 C, 1.89 V (GHz) | CPU s each |
|---|---|---|---|
| C0: latch pair 4 um, 32 fF (release 0.2) | 0.4151, 0.6105, 0.7323 | 0.3182, 0.5675, 0.7709 | 31, 34 |
| C1: latch pair 6 um, 32 fF | 0.3242, 0.4857, 0.5869 | 0.2589, 0.4431, 0.5987 | 30, 32 |
| C2: latch pair 6 um, 25 fF (kept) | 0.3736, 0.5595, 0.6762 | 0.2982, 0.5093, 0.6877 | 30, 31 |

The ring's stopping point at ss, 125 C, nominal, with a bias whose code 0 carries 8 units (codes
stepped down in one run until the ring stopped):

| core | lowest rate that ran | where it stopped | CPU s |
|---|---|---|---|
| C0 | 0.3281 GHz at 112 uA of core current | 94 uA | 49.5 |
| C2 | 0.0734 GHz at 20 uA | not reached | 72.0 |

C0 stops at 0.33 GHz, so a sample whose offsets cost it a few tens of percent of loop gain stops
above the target. That is what the release 0.2 sweep shows at ss (runs/ilfd/calibration-sweep.md).
The nominal C2 keeps running at an eighth of its lowest code's current. With mismatch it does
not always: three of thirty ss samples stop at code 0 (runs/ilfd/calibration-sweep.md), which
is still open. C1 has the same margin but sits high
in the range (target near code 17 at ss and 21 at ff), so C2's smaller timing capacitors were
kept, which centre the nominal corners near codes 10 (ss), 12 (tt) and 15 (ff).

## Bias start

With 1/1 branch units pulled down by steer alone (Xsum_out 4 units, Xunit 10), bench of commit
8b7ced9 at tt, 27 C, the ring started 233 ns after ilfd_en at code 0, and the first window at
code 0 read 31 instead of 36 (calibration code 17, 100.4 CPU s). With 0.5/0.5 units and eight
times the pull-down it starts 68 ns after ilfd_en at tt (code 12, count 62, full bench 119.4 CPU s)
and 84 ns at ss, 125 C. The cause is in doc/failures/ilfd-bias-slow-start.md.

## Trim DAC (W1)

The trim is five bits, binary weighted onto a centre branch of 68 units, 4 units a step, with no
multiplying bit. The count step at the code the search picks is 1.4 to 2.0 counts at the nominal
corners (ilfd bench runs in runs/ilfd/release-0.3-runs.md), against the limit of 4. A
multiplying top bit, as release 0.2 had, would have widened the range, but its carry from code 15
to 16 rests on the ratio of two mirrors, and an error of 2% there either turns the step negative
or takes it past 4 counts. The linear DAC covers the signoff corners and their samples with
codes to spare: code 0 runs at 0.37 GHz at ss, 125 C and code 31 at 0.69 GHz at ff, -40 C.

It does not cover release 0.2's passive crossings. ss at 125 C with low resistors and capacitors
and ff at -40 C with high ones needed a current ratio of about 4.1 in release 0.2, and a 5-bit
linear DAC with a step of at most 4 counts spans about 2.8 in current. Those crossings were not
run on the new circuits.

## Reversed DAC (fault)

tests/faults/ilfd_trim_reversed.patch applied to a copy of circuits/ under build/fault_copy,
ilfd bench of commit a35c527 in calibration mode at tt, 27 C (83.2 CPU s):

| figure | design (full bench, tt) | with the fault |
|---|---|---|
| trim_code, trim_count | 12, 62 | 28, 52 |
| free_ghz (ilfd_free_rate, 0.42 to 0.51) | 0.4916 | 0.4113, fails |
| trim_ok | 1 | 0 |
| step_counts | 1.99 | 29.72 |
| rate_rises | 1 | 0 |
