# trim_top bench at the crossings

The trim_top bench was run once at each of the four crossings of runs/crossings/ilfd.md on
commit ca529fa (the MMD with its run gate armed and retimed), on the schematic, through a
development configuration under build/dev/ that is not committed. It holds the trim_top bench
of signoff/hazel.toml and the rows on trim_top figures from signoff/hazel.toml, for example
`signoff sim build/dev/crossings.toml trim_top --corner ss_cold --samples 0 -j 1 --out build/signoff/arm2.trim_top.ss_cold`.

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| trim_code (ilfd bench's code) | 3 (4) | 8 (8) | 0 (0) | 11 (11) |
| codes tried (count) | 8 (81), 4 (64), 2 (47), 3 (55), 3 (55) | 8 (60), 12 (90), 10 (76), 9 (68), 8 (60) | 8 (103), 4 (90), 2 (73), 1 (68), 0 (60) | 8 (39), 12 (64), 10 (52), 11 (58), 11 (58) |
| rate_gap_steps (trim_on_top, at most 1) | 1.433, missed | 0.281 | 0.425 | 0.224 |
| trim_ok (trim_verify_on_top, 1) | 0, missed | 1 | 1 | 0 (count 58), missed |
| scl_off_ua, out_off_ua (at most 1) | 0.0001, 0 | 0.676, 0.4487 | 0.0261, 0.0158 | 0.0016, 0.0002 |
| parked_v (mmd_parked, at most 0.1) | 0 | 0.0002 | 0 | 0 |
| runt_pulses (enable_runts, 0) | 0 | 0 | 0 | 0 |
| turned_back_v | 0 | 0 | 0 | 0 |
| divider_start_ns | 10.9 | 124.6 | 19.3 | 144.1 |
| standby_ua | 130.51 | 367.72 | 196.45 | 135.14 |
| cpu_s | 322.0 | 291.3 | 279.4 | 343.0 |

enable_runts, mmd_parked and the off currents are met at the four crossings. trim_on_top and
trim_verify_on_top are missed at ss_cold, and trim_verify_on_top at ff_high_passives.

## trim_verify_on_top at ff_high_passives

The top picks the ilfd bench's code (11) and its free rate lies 0.224 steps from the ilfd bench's,
but one trim step is 48.5 MHz at the divider input there, 6.2 counts of the logic's window. The
search keeps the highest code whose count is under 64, so its verifying count can lie anywhere
from about 58 to 63, and 58 is outside the tolerance of 4. The ilfd bench's own free rate at code
11 (0.4649 GHz) gives a count of 59, also outside. This is the trim DAC's step at this crossing
and not the MMD. Not mended here.

## The first form of the repair at ss_cold

On commit 4eaf0eb, where run and the arming reached the clock gate without retiming, trim_top at
ss_cold met both trim rows (code 4, the ilfd bench's, rate_gap_steps 0.421, codes 8 (81), 4 (63),
6 (72), 5 (67), 4 (61)) but counted one runt (turned_back_v 1.146) on the MMD's gated clock at
the stop (build/signoff/arm1.trim_top.ss_cold). That led to the retiming
(runs/mmd/run-gate-arming.md).

## The trim rows at ss_cold

Code 4 lies at the count boundary at this crossing, and the bench's reading of it moves by more
than the distance to the boundary. On commit 4eaf0eb the first window at code 4, 15 ns after the
step down from code 8, read 49.41 MHz (count 63), and the verifying window, after the step down
from code 5, read 47.69 MHz (61). On commit ca529fa the first window at code 4, also 15 ns after
the step from code 8, read 50.51 MHz (64), so code 4 was dropped, and the verifying count at
code 3 came out at 55. The ilfd bench's own search reads 493.4 MHz at the divider input at code 4
there (count 63). The retimed start moves the div edges by an input cycle or two, so the first
window closed 13.8 ns later and every following code change fell at another point of the ring's
cycle.

A scratch copy of the bench (not committed) that waits 60 ns after each code change instead of
15 ns, run at ss_cold on commit ca529fa (build/signoff/settle60.trim_top.ss_cold), read code 4
at 48.24 and 48.15 MHz in its two windows (count 61 both), picked code 4 as the ilfd bench does,
and met both trim rows (rate_gap_steps 0.308, trim_count 61) with runt_pulses 0. The rate after
a step down from code 8 has therefore not settled 15 ns after the step at -40 C, which the
bench's settle, checked at tt, does not allow for. The logic itself waits 8 reference cycles
(160 ns) after a code change. The bench is unchanged, and the two trim rows at ss_cold stand as
missed in this record.

## With the logic's wait after a code change

The bench then opened each code's window 160 ns after the code changed, as the logic's count
window waits eight reference cycles, instead of 15 ns (commit 1eb35cf, with the output buffer of
the supply work merged, commit 8259dcb). It was run at tt, ss and ff through signoff/hazel.toml
and at ss_cold and ff_high_passives through the crossings configuration, on the schematic (runs
z_trim_CORNER):

| figure (row) | tt | ss | ff | ss_cold | ff_high_passives |
|---|---|---|---|---|---|
| trim_code (ilfd bench's code) | 6 (6) | 5 (5) | 7 (7) | 4 (4) | 12 (11) |
| verifying count, trim_ok | 61, 1 | 61, 1 | 60, 1 | 61, 1 | 63, 1 |
| rate_gap_steps (trim_on_top, at most 1) | 0.317 | 0.453 | 0.395 | 0.308 | 0.732 |
| runt_pulses (enable_runts, 0) | 0 | 0 | 0 | 0 | 0 |
| parked_v, scl_off_ua, out_off_ua | 0.0001, 0.0017, 0.0009 | 0, 0.0261, 0.0158 | 0, 0.0016, 0.0002 | 0.0001, 0.0001, 0 | 0, 0.0016, 0.0002 |
| standby_ua | 159.3 | 146.4 | 181.7 | 130.7 | 135.3 |
| cpu_s | 530.0 | 450.9 | 553.4 | 521.5 | 602.2 |

Every row of the bench is met at the three corners and both crossings. At ss_cold the settled
reading of code 4 stays under 64, so the top picks the ilfd bench's code. At ff_high_passives code
12 now reads 63 after its settle, where the 15 ns reading gave 64, so the search keeps it and the
verifying count is within the tolerance. The ilfd bench's own search there keeps code 11 (count 59
from a divider started at the code), and code 12 lies 0.732 steps from it. The trim step there is
still 46 MHz at the divider input, about 6 counts, so a verifying count can fall outside the
tolerance of 4 when a code's count lies near a step's lower end. ff_hot_low and ss_low_passives
were not run again. The longer waits cost about a quarter more simulated time; the runs above
shared the machine with other benches.
