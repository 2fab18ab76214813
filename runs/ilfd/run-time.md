# ilfd bench run time

The bench now spends its simulation time on the divider cases that decide the rows. Each case
runs the divider chain with the MMD's input cell as the converter's load, and all cases of one run
share one ngspice session, so the models are read once. The trim search counts the
free-running fin edges over 12 ns after a 20 ns settle and takes the count that a window opened
on a div_clk edge would give over 64 reference cycles at M = 10. A code is kept while that count
is below 64.

In lock at the run's own temperature the row frequencies (0.90 and 1.10 GHz) are run first, and
each edge is then searched out to its span end (0.45 and 1.60 GHz). The boost range and the
drift ranges start at their span ends, and a row frequency is run there only when its span end
fails, as the inner point of the search. The search takes each range to be one interval, as
release 0.1's did: a divider that divides at both span ends is taken to divide at the rows. The
one point seen to break that, at 1.20 GHz at ss and 125 C with code 3, is in the failure note
"ilfd: late start at 125 C with a low trim code". An end that divides is printed with its flag
(for example lock_high_bound = 1) and a line in the bench's output saying that the edge lies
further out. Otherwise three bisection steps find the edge to 62.5 MHz.

A case runs first with a settle of 5 input cycles, and only when it fails there with one of 22.
Once a code and temperature has needed the long settle, its other cases go straight to it.
Either way 8 fin periods are then checked. The whole MMD is run only at a lock edge found inside
its span, which none of the design runs below had.

## Runs

Before, release 0.1's bench at commit 3fa2ff9:

    signoff sim signoff/hazel.toml ilfd --corner tt --samples 0 --at temp=27 -j 1

took cpu_s = 474.9 (8.1 minutes wall) with 19 simulations. The whole-MMD runs cost most of it:
four free-running counts of 28 to 32 s each and three confirmation runs of 64 to 72 s each
(wall times, with the process at full use of its core).

After, at commit 0002f96 (the ss and ff runs started on 3d535e4, which differs only in what
`trim` returns; a2c81df changes only the rate printed for a ring that has stopped, which no run
here picked):

    signoff sim signoff/hazel.toml ilfd --corner ss,ff --samples 0 -j 1 --out build/signoff/final2.ilfd
    signoff sim signoff/hazel.toml ilfd --corner tt --samples 2 -j 1 --out build/signoff/final2.ilfd.tt

The tool ran the nominal corner, the -40 C and 125 C ends and two fixed-seed samples at tt. The
load average of the eight-core machine was 7 to 9 throughout, from other simulations, so every
CPU time here is higher than it would be on an idle machine.

| run | simulations | cpu_s | within 72 s |
|---|---|---|---|
| tt (27 C) | 14 | 41.9 | yes |
| tt, -40 C | 16 | 45.7 | yes |
| tt, 125 C | 18 | 50.1 | yes |
| tt, sample 1 | 14 | 40.4 | yes |
| tt, sample 2 | 19 | 63.7 | yes |
| ss (125 C) | 24 | 77.7 | no |
| ss, -40 C | 23 | 74.0 | no |
| ss, 125 C | 24 | 81.4 | no |
| ff (-40 C) | 18 | 53.2 | yes |
| ff, -40 C | 18 | 54.6 | yes |
| ff, 125 C | 18 | 51.2 | yes |

The ss runs are 3 to 13% over the target. Each of them searches the drift range at 125 C with the
code picked at 27 C (3), where the divider starts late (failure note "ilfd: late start at 125 C
with a low trim code"), so six of its cases need the long settle. That search takes about 40% of
an ss run. The fourteen runs of CI at these times, with each of the five samples taken at the
mean of the two run here, come to about 13 CPU-minutes, against about 135 for release 0.1. The
fault's reruns come on top (see below).

## Figures

| run | trim_code, trim_count | free_ghz | lock (GHz) | boost (GHz) | drift (GHz), drift_trim_code | core_ua, bias_ua |
|---|---|---|---|---|---|---|
| tt | 8, 62 | 0.4872 | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds, 8 | 229.2, 43.7 |
| tt, -40 C | 8, 63 | 0.4927 | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds, 8 | 271.5, 41.6 |
| tt, 125 C | 7, 62 | 0.4844 | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds, 8 | 182.8, 47.8 |
| tt, sample 1 | 9, 63 | 0.4975 | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds, 9 | 283.7, 47.3 |
| tt, sample 2 | 3, 59 | 0.4679 | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds | 0.45 (bound) to 1.1625, 3 | 169.3, 39.5 |
| ss | 6, 62 | 0.4861 | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds | 0.45 (bound) to 1.1625, 3 | 167.3, 41.9 |
| ss, -40 C | 5, 62 | 0.4853 | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds | 0.45 (bound) to 1.1625, 3 | 209.3, 34.1 |
| ff | 11, 63 | 0.4959 | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds, 10 | 306.2, 48.8 |
| ff, 125 C | 7, 60 | 0.4694 | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds | 0.45 to 1.60, bounds, 10 | 204.8, 56.4 |

Every row held: ilfd_lock_low and ilfd_lock_high at each corner and end and in both samples,
ilfd_free_rate, ilfd_boost_low and ilfd_boost_high, and the stretch rows ilfd_drift_low and
ilfd_drift_high (1.1625 GHz at ss against at least 1.10).

The runs at the end that equals a corner's own temperature (ss at 125 C, ff at -40 C) printed the
same figures as the nominal runs, which are the ones listed.

The trim codes and drift codes are those of release 0.1 in every run that both have (the record
"CI run of release 0.1" for the corners, and "ilfd bench at the corners" for the temperature ends
and samples 1 and 2). The free-running rates agree to within 0.001 GHz. The window now ends 32 ns
after the start, and at ss and 125 C the ring's swing is still growing there, so ss reads 0.4861
against 0.4851. The one edge that release 0.1 measured, drift_high_ghz at ss (1.2156 GHz), lies
inside the new search's last step, from 1.1625 to 1.225 GHz. Sample 2's drift edge of 1.178 GHz
in "ilfd bench at the corners" lies in the same step. All other lock and boost figures were the
ends of the old span in release 0.1 and are printed as bounds now. The currents are now read at
1.10 GHz, the row frequency that is run anyway, and agree with the 1.0 GHz values of "ilfd bench
at the corners" to within 1 uA.

## Trim count

At ff and -40 C code 11 runs at 0.4959 GHz, which is 63.47 div periods in 64 reference cycles. A
window opened on a div_clk edge holds 63 whole periods, so code 11 is kept as too slow and the
search ends on 11, as in release 0.1. A window at an arbitrary phase would read 63 or 64.

## Fault

tests/faults/ilfd_trim_reversed.patch applies to the committed tree (`patch -p1 --dry-run`). On a
copy under build/work/faultcopy with the patch applied, `signoff sim signoff/hazel.toml ilfd
--corner ss --samples 0 --at temp=125 -j 1` gave the results below.

| figure | design (ss, 125 C) | with the fault |
|---|---|---|
| trim_code, trim_count | 6, 62 | 12, 46 |
| free_ghz | 0.4861 | 0.3636 |
| lock_low_ghz | 0.45 (bound) | 0.45 (bound) |
| lock_high_ghz | 1.60 (bound) | 1.1625 |
| core_ua | 167.3 | 106.7 |

The case fails ilfd_free_rate (0.3636 GHz against at least 0.42) and holds the lock rows, as in
release 0.1 (record "Trim DAC in reverse order"). Its lock edge at 1.1625 GHz was found inside the
span, so it was run again through the whole MMD, which divided there. That whole-MMD run makes the
case cost cpu_s = 130.8 with 21 simulations. CI reruns the case at every corner. The same copy
run at tt (27 C) and at ff (-40 C) gave:

| run | trim_code | free_ghz | ilfd_free_rate | cpu_s |
|---|---|---|---|---|
| tt, fault | 14 | 0.4468 | held | 33.3 |
| ff, fault | 14 | 0.3759 | failed | 39.8 |
| ss, fault | 12 | 0.3636 | failed | 130.8 |

The three reruns come to 3.4 CPU-minutes.

## Release 0.3: the search as the chip runs it

The trim search now runs as one transient from the divider's enable edge, with beta_bias settled
at the operating point and no start kick. The first window opens 16 + 8 + 6 reference cycles
(600 ns) after ilfd_en and every later one 8 + 6 cycles (280 ns) after its code change, as
seq.sv and count_window.sv wait. Those waits are always simulated in full. Of each 1.28 us
window only the start is simulated when the ring runs steadily through its opening: an edge no
more than one period (within 3%) before the opening, then 25 fin edges at periods within 3% of
their mean, and the count is floor(f_fin x 1.28 us / 10) from that rate. Any other window is
simulated to its end and its fin edges are counted and divided by 10, rounded down, which is the
logic's count of a window that restarts the MMD as it opens. A ring that starts late or stops is
therefore counted as the chip would count it. The next code is then set at the end of what was
simulated. The divider chain in these runs has the MMD's input cell replaced by its pin
capacitance (7 fF), because fin does not act back on the divider.

After the search and its verifying count the same transient counts the next code up (step_counts)
and the picked code with the taps at the running common mode (running_free_ghz), each after the
8-cycle settle only. A second transient starts at code 0 from the enable edge, counts it after
the 320 ns wait (start_ns, free_lowest_ghz) and then counts code 31 (free_highest_ghz). The tap
levels and source resistance come from a 12 ns run of the VCO with its loads at band 16 and
vdd/2. A run away from 27 C searches once more at 27 C (without the extra counts) for the drift
rows.

These runs are longer than release 0.2's. The waits alone are 2.0 us of the 0.5 GHz ring for
five trials and the verify, at about 20 CPU seconds a microsecond on this machine.

The runs are those of runs/ilfd/release-0.3-runs.md (commands and commits there). The machine
carried other simulations throughout (load average 7 to 9 on eight cores).

| runs | cpu_s each | cpu_s in all |
|---|---|---|
| tt (27 C) and tt samples 1 to 5 | 118.4 to 134.9 | 767.4 |
| tt at -40 C and 125 C | 190.6, 188.7 | 379.3 |
| ss (125 C), ss at -40 C and 125 C, ss samples 1 to 5 | 174.1 to 215.3 | 1534.5 |
| ff (-40 C), ff at -40 C and 125 C, ff samples 1 to 5 | 173.7 to 191.5 | 1457.3 |

The 24 runs that CI now makes come to 4138.5 CPU s, 69 CPU-minutes, or 2.9 a run against the aim of
about 1.2. Runs away from 27 C (every ss and ff run) cost about 60 s more for the second search at
27 C that the drift rows need. The fault ilfd_trim_reversed reruns ilfd_free_rate at three
corners, about 9.5 CPU-minutes. With trim_top at 396 to 518 CPU s a corner, CI grows by roughly
65 CPU-minutes over release 0.2's run, to about 190 on this machine. No single run came near the
25-minute limit (the largest, 215 CPU s).

## Release 0.3: each run simulates what its rows judge

signoff runs the bench 24 times in CI, and each run judges a different set of rows. We profiled
one corner run and one temperature-end run of commit cb943ee at tt from the times at which each
part's files were written. The bench holds one core, so the wall time of a part stands for its
CPU time.

    signoff sim signoff/hazel.toml ilfd --corner tt --samples 0 --at temp=27 -j 1
    signoff sim signoff/hazel.toml ilfd --corner tt --samples 0 --at temp=125 -j 1

| part | tt, 27 C (s) | tt, 125 C (s) | simulated |
|---|---|---|---|
| VCO tap run | 7.4 | 6.1 | 12 ns, band 16 |
| search, verify, step and running-bias counts | 77.6 | 70.0 | 2.8 us at 40 ps |
| codes 0 and 31 from a second enable edge | 17.4 | 16.3 | 0.6 us at 40 ps |
| converter cases and steer operating points at the run's temperature | 36.6 (16 cases, 3 points) | 17 (7 cases) | |
| search at 27 C for the drift rows | none | 63 | 2.4 us at 40 ps |
| converter cases after that search | none | 22 (11 cases, 3 points) | |
| cpu_s | 135.3 | 188.8 | |

The search is the cost. Its waits alone (600 ns to the first window, then 280 ns for each of the
five later trials) take 2.0 us of the 2.4 us up to the verify, and they are simulated in full at the 40 ps step that
gives 50 steps a cycle of the 0.5 GHz ring. A converter case costs about 2 s for its operating point
and about 23 input cycles at 50 steps a cycle. The KLU solver ran a 300 ns piece of
the search in the same 6.2 s as the default solver, so it was not adopted.

### Groups by run

The bench now reads SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_SEED, looks up the corner's own
temperature in the [[corner]] tables (signoff/hazel.limits.toml and benches/crossings.toml), and
runs only the groups listed below. Its log opens with the variables it read, the kind of run and
the groups. An unknown corner, a temperature that is not a number or a seed that is not a whole
number stops the run with an error.

| run | decided by | groups | figures left out |
|---|---|---|---|
| corner | no seed, the corner's own temperature | search, step, codes 0 and 31, lock, boost, drift, supply step | running_*, quarter_*, steer_* |
| temperature end | no seed, -40 or 125 C away from the corner's own | search, step, codes 0 and 31, running bias, lock, quarter swing, steer | boost_*, drift_*, supply_* |
| sample | a seed, the corner's own temperature | search, step, code 0, lock | code 31 and rate_rises, running_*, boost_*, drift_*, supply_*, quarter_*, steer_* |
| corner at ss (125 C) or ff (-40 C) | as a corner run, at a temperature end | both sets above | none |
| anything else (a designer's sweep) | | every group | none |

Notes on the choices:
- The corner run keeps the step, codes 0 and 31 and the lock range, because benches/corner_table.py
  reads step_counts, free_lowest_ghz, free_highest_ghz and the lock range from it.
- signoff gives the ss corner run and the ss run at 125 C the same environment, and the same holds
  for ff at -40 C, so each of these runs does both sets. Only the corner runs at ss and ff search
  at 27 C for the drift rows, where before every run away from 27 C did.
- A sample run keeps the lock range. The lock rows over samples name only the typical corner,
  but `signoff sim --corner ss` judges them at ss, and a sample run without the lock range failed
  them there as not measured (first ss and ff runs below).
- With `--at temp=X` away from the corner's temperature, signoff judges the rows without an at
  list in that run as well, and those that need boost, drift or supply figures are reported as
  not measured (`signoff sim signoff/hazel.toml ilfd --corner tt --samples 0 --at temp=125 -j 1`
  under a213039: six rows not measured, the others met, 105.4 CPU s). A designer who wants them
  runs the corner without --at.

The search, its waits, its step and the count and verify rule are unchanged, and so are the
converter cases. Every figure that the runs below print equals the figure of the same run in the
record "Divider for release 0.3: signoff runs".

### Runs

Before (commit cb943ee, from a copy of the tree under build/work/before for the ss run):

    signoff sim signoff/hazel.toml ilfd --corner tt --samples 0 --at temp=27 -j 1
    signoff sim signoff/hazel.toml ilfd --corner tt --samples 0 --at temp=125 -j 1
    signoff sim signoff/hazel.toml ilfd --corner ss --samples 2 --at temp=125 -j 1   # stopped after sample 1

After:

    signoff sim signoff/hazel.toml ilfd --corner tt --samples 0 -j 1                   # commit 6b3e14e
    signoff sim signoff/hazel.toml ilfd --corner ss -j 1                               # commit 6b3e14e
    signoff sim signoff/hazel.toml ilfd --corner ff -j 1                               # commit 6b3e14e
    signoff sim signoff/hazel.toml ilfd --corner tt -j 1                               # commits 6b3e14e and a213039
    signoff sim signoff/hazel.toml ilfd --corner ss --samples 5 --at temp=125 -j 1     # commit a213039
    signoff sim signoff/hazel.toml ilfd --corner ff --samples 5 --at temp=-40 -j 1     # commit a213039

6b3e14e left the lock range out of the sample runs at ss and ff, so the first ss and ff runs
reported ilfd_lock_low_mismatch and ilfd_lock_high_mismatch as not measured there, and every
other row held. a213039 puts the lock range back in every sample run, and the last two commands
rerun the samples at ss and ff with it. At tt the two commits run the same groups. Two bench
processes ran side by side throughout, next to other engineers' simulations (load average 6 to
10 on eight cores), so the CPU times move by up to 25% from run to run of the same case (tt at
-40 C took 97.4 s and 123.2 s).

| run | before: cpu_s | after: groups | after: simulations | after: cpu_s |
|---|---|---|---|---|
| tt (27 C) | 135.3 | corner | 14 | 111.4, 143.9 |
| tt, -40 C | 190.6 (earlier record) | temperature end | 6 | 97.4, 123.2 |
| tt, 125 C | 188.8 | temperature end | 7 | 100.3, 121.7 |
| tt, samples 1 to 5 | 118.4 to 134.9 (earlier record) | sample, with lock | 4 each | 87.8 to 111.8 |
| ss (125 C), and ss at 125 C | 162.9 (ss at 125 C) | corner and temperature end | 19 | 192.6, 180.8, 225.1 |
| ss, -40 C | 204.7 (earlier record) | temperature end | 6 | 98.3 |
| ss, samples 1 to 5 | 164.2 (sample 1) | sample, no lock (6b3e14e) | 0 | 70.0 to 80.9 |
| ss, samples 1 to 5 | | sample, with lock (a213039) | 4 each | 82.5 to 97.3 |
| ff (-40 C), and ff at -40 C | 191.5, 178.0 (earlier record) | corner and temperature end | 16 | 216.2, 192.0 |
| ff, 125 C | 173.7 (earlier record) | temperature end | 7 | 102.1 |
| ff, samples 1 to 5 | 174.0 to 190.4 (earlier record) | sample, no lock (6b3e14e) | 0 | 81.3 to 90.1 |
| ff, samples 1 to 5 | | sample, with lock (a213039) | 4 each | 97.6 to 106.4 |

The "earlier record" times are those of the runs in "Divider for release 0.3: signoff runs",
made at a similar load. Every ilfd row held in every run, with the two exceptions named above
(the lock rows over samples at ss and ff under 6b3e14e), which the reruns under a213039 met. The
figures that the rows judge (trim_code, trim_count, trim_ok, free_ghz, step_counts, start_ns,
free_lowest_ghz, free_highest_ghz, running_gap_pct and the lock, boost, drift, supply and quarter
ranges, all of them at their span ends or rows as bounds) equal the earlier record's in every run.

### CI

Taking for each of CI's 24 runs its time above (the full runs at tt, ss and ff, with the ss and
ff samples from the reruns under a213039), the ilfd bench comes to 2854.6 CPU s, 47.6 CPU-minutes
or 118.9 s a run, against 4138.5 s and 172 s a run in the earlier record. The aim of about 72 s a run is not met. What is left:

- The search from the enable edge costs 55 to 75 s in every run, which is more than the aim's
  average by itself. Its waits are the logic's, and its step is the one that gives 50 steps a
  cycle of the ring, so neither was changed. ngspice keeps the maximum step of a transient when
  it resumes, so a coarser step in the waits alone would need the run to be split and restarted
  from a saved state, which was not tried.
- The corner runs at ss and ff and their twin runs at the same temperature end each do both sets
  of groups and the search at 27 C for the drift rows. The four take 781.6 CPU s, 27% of the
  total. The environment gives the bench no way to tell the twins apart.
- The VCO tap run (6 to 7 s) and code 0 (about 11 s) are in every run, and the lock range (about
  8 s) in every sample run.

The fault ilfd_trim_reversed reruns the corner run at tt, ss and ff, which now costs what a
corner run costs (above). tests/faults/ilfd_trim_reversed.patch still applies, and on a copy of
a213039 under build/work/faultcopy with it applied, `signoff sim signoff/hazel.toml ilfd --corner
tt --samples 0 --at temp=27 -j 1` searched to code 28 with a count of 52 (trim_ok = 0) and
free_ghz = 0.4114, so ilfd_free_rate failed (0.42 to 0.51 GHz) as it should, in 143.0 CPU s. The
lock rows held there at both span ends. The fault was not run at ss or ff.
