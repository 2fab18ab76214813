# ilfd bench at the crossings

The ilfd bench was run once at each of the four crossings on commit cb943ee, the release 0.3
divide-by-2 (5-bit trim on a 68-unit centre branch, clock pair AC coupled onto its own gate bias,
6 um latch pair; runs/ilfd/release-0.3-design.md), on the schematic, through `make -j 4 -k
crossings` (command in runs/crossings/run-time.md), for example
`signoff sim benches/crossings.toml ilfd --corner ss_cold --samples 0 -j 1 --out build/crossings/ilfd/ss_cold`.

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_low_passives | ss | 1.71 | 125 | low |
| ff_high_passives | ff | 1.89 | -40 | high |

The rows with temperature ends make signoff run the bench three times at each crossing: at the
crossing's own temperature and at -40 C and 125 C with the crossing's process, supply and
passives. One of the ends repeats the crossing's own run and gave the same figures. ss_cold is
also the -40 C end of the ss corner, and ss_cold at 125 C is the ss corner itself, and both gave
the figures of runs/ilfd/release-0.3-runs.md.

## Figures

Each cell gives -40 C, then 125 C. The lock, drift, boost, supply-step and quarter-swing searches
print a span end (0.45 or 1.60 GHz, 0.90 or 1.10 GHz) where the divider still divides there.

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| trim_code | 7; 10 | 18; 19 | 0; 0 | 31; 31 |
| trim_count, trim_ok (ilfd_trim_verify, 1) | 63, 1; 63, 1 | 63, 1; 63, 1 | 73, 0; 70, 0, missed | 57, 0; 54, 0, missed |
| free_ghz (ilfd_free_rate, 0.42 to 0.51, own temperature) | 0.4957 | 0.4967 | 0.5497, missed | 0.4455 |
| running_free_ghz (ilfd_running_free, 0.42 to 0.51) | 0.4957; 0.4988 | 0.4949; 0.4967 | 0.5774; 0.5497, missed | 0.4455; 0.4221 |
| running_gap_pct (ilfd_running_gap, at most 5) | 0.00; 0.00 | 0.00; 0.00 | 0.01; 0.00 | 0.00; 0.01 |
| step_counts (ilfd_trim_step, at most 4) | 1.99; 1.40 | 1.43; 1.34 | 3.66; 2.49 | 0.98; 0.84 |
| free_lowest_ghz (ilfd_trim_lowest, at most 0.45) | 0.3516; 0.3737 | 0.2746; 0.2687 | 0.5774; 0.5497, missed | 0.1822; 0.1765 |
| free_highest_ghz | 0.6666; 0.6767 | 0.6282; 0.6112 | 0.7267; 0.8918 | 0.4455; 0.4221 |
| rate_rises (ilfd_trim_rising, 1) | 1; 1 | 1; 1 | 0, missed; 1 | 1; 1 |
| start_ns (ilfd_start, at most 320) | 90.6; 83.7 | 71.4; 63.9 | 67.3; 58.8 | 87.4; 86.7 |
| lock_low_ghz, lock_high_ghz (ilfd_lock_low and _high, 0.9 and 1.1) | 0.45, 1.60 both | 0.45, 1.60 both | 0.45, 1.60 both | 0.45, 1.60 both |
| quarter_low_ghz, quarter_high_ghz (ilfd_quarter_low and _high, 0.9 and 1.1) | 0.90, 1.10; 0.90, 1.10 | 0.90, 1.10; 0.90, 1.10 | 0.90, 1.10; 0.90, 1.10 | 0.90, 1.10; 0.90, 1.00, missed |
| drift_low_ghz, drift_high_ghz (stretch, 0.9 and 1.1), drift code | 0.45, 1.60, 6 | 0.45, 1.60, 20 | 0.45, 1.60, 0 | 0.45, 1.60, 31 |
| boost_low_ghz, boost_high_ghz (own, 0.6 and 1.6) | 0.45, 1.60 | 0.45, 1.60 | 0.45, 1.60 | 0.45, 1.60 |
| supply_low_ghz, supply_high_ghz (own, 0.9 and 1.1) | 0.90, 1.10 | 0.90, 1.10 | 0.90, 1.10 | 0.90, 1.10 |
| steer_min_pct to steer_max_pct (ilfd_steer_low and _high, 10 to 90) | 75.5 to 77.2; 29.3 to 29.4 | 53.0 to 54.1; 18.0 to 18.0 | 75.9 to 77.8; 31.3 to 31.4 | 51.1 to 52.0; 16.2 to 16.3 |
| core_ua, bias_ua | 282.6, 51.1; 245.6, 52.1 | 420.9, 70.8; 326.5, 67.8 | 275.6, 58.3; 219.3, 59.1 | 457.2, 67.2; 331.7, 59.7 |
| tap_low_v, tap_high_v | 0.414, 1.547; 0.725, 1.576 | 0.575, 1.509; 0.930, 1.559 | 0.327, 1.502; 0.636, 1.531 | 0.825, 1.726; 1.193, 1.758 |
| cpu_s, own temperature run and the two ends | 197.7, 219.5, 190.0 | 210.0, 201.8, 187.9 | 188.0, 203.4, 189.5 | 208.4, 213.3, 216.0 |

At ss_cold and ff_hot_low every row is met. The divide-by-2 divides over the whole searched span
at all four crossings, so no lock-range row is at risk.

## The passive crossings

ss_low_passives and ff_high_passives miss because the 5-bit trim does not reach the target free
rate there. The centre branch is 68 units and the five bits add 4 units a step, so the trim spans
a current ratio of 2.8, and the design record of the release 0.3 divider expected these two
crossings to need about 4.1.

- ss_low_passives: code 0 runs at 0.5497 GHz at 125 C and 0.5774 GHz at -40 C, counts 70 and 73
  against the logic's 59 to 65. ilfd_free_rate, ilfd_running_free, ilfd_trim_verify and
  ilfd_trim_lowest are missed. The ring would have to run 10 to 14% slower at code 0.
- ff_high_passives: code 31 runs at 0.4455 GHz at -40 C and 0.4221 GHz at 125 C, counts 57 and 54.
  ilfd_free_rate and ilfd_running_free still hold (0.4221 GHz at 125 C is 0.5% inside), but
  ilfd_trim_verify is missed at both ends. At 125 C the quarter-swing lock range ends between 1.00
  and 1.05 GHz, short of 1.10 GHz, which we take to follow from the ring's own rate, 16% under
  0.5 GHz, that a quarter of the tap swing can no longer pull to 1.1 GHz.

The model bench's cold start ends in cal_fail at both points (runs/crossings/model.md), so the
part does not start there.

## Rate falls at the top codes at ss_low_passives, -40 C

At ss_low_passives and -40 C code 31 ran at 0.7267 GHz and code 16 at 0.7985 GHz (counts 93 and
102), so the rate does not rise over the upper half of the trim and ilfd_trim_rising is missed.
At 125 C code 31 runs at 0.8918 GHz, above code 16. The search at this point only visits codes
16 and below, so the miss does not change the code it picks.

To see the shape we ran seven scratch copies of the bench's end-code deck from this run's folder
(ilfd_ends_-40.sp, stopped VCO, no tap swing), each at one code from the enable edge with a 20 ps
step for 500 ns, and timed fin over its 100th to 300th rising edge. They ran under plain
`ngspice -b` in /tmp, without signoff's .spiceinit, at about 20 to 25 CPU-seconds each (three
timed: 20.6, 21.0 and 24.7 s).

| code | 8 | 12 | 16 | 20 | 24 | 28 | 31 |
|---|---|---|---|---|---|---|---|
| fin (GHz) | 0.7510 | 0.7904 | 0.7994 | 0.7880 | 0.7668 | 0.7429 | 0.7263 |
| core current (uA) | 392 | 448 | 499 | 549 | 596 | 640 | 671 |

Codes 16 and 31 agree with the bench's own counts (0.7985 and 0.7267 GHz). The ring's rate peaks
near code 16, at about 500 uA of core current, and falls as the current rises further, so the top
half of the trim is past the ring's fastest point at this crossing. Why the rate falls with more
current (the loads' swing or the tail's headroom) was not taken apart.

## Against release 0.2

On the release 0.2 divider (4-bit trim with a multiplying top bit, a ratio of 5.7) every ilfd row
was met at the four crossings, at the crossing's own temperature only, with codes 4, 8, 0 and 11.
ilfd_free_rate, ilfd_trim_verify, ilfd_trim_lowest, ilfd_running_free, ilfd_trim_rising and
ilfd_quarter_high at the two passive crossings are misses of release 0.3. Several of these rows
are new in release 0.3 (design review of release 0.2, W13 and W14).
