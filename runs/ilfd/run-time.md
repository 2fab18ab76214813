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
