# Cold start on the blocks of the model run

The model bench's cold start (benches/cold_start.py around benches/cold_start_tb.sv) takes every
parameter from block runs made in the same model run at the corner.

| parameter | taken from |
|---|---|
| FAST_GHZ, SLOW_GHZ | band 0 and band 31 at vmid, vco bench's circuit (cold_start.band_ends) |
| KVCO | blocks.vco_gain at the band the search picks |
| PUMP, MISMATCH | blocks.pump_currents at the default setting (50 uA) |
| R1, C1, C2 | blocks.filter_impedance, fitted by model/filter.py |
| FREE_CODE, FREE_GHZ, FREE_LOWEST_GHZ, FREE_HIGHEST_GHZ | blocks.free_rates: the ilfd bench's tap run and its calibration (ilfd.calibrate) at the corner's temperature: the chip-timed five-bit search, its verifying count, the next code up, and codes 0 and 31 each counted after the sequencer's wait from their own enable edge |
| LOCK_LOW_GHZ, LOCK_HIGH_GHZ | not passed: the testbench's 0.45 and 1.60 GHz, the ends of the span the ilfd bench searches, not a measurement. The model run does not search the lock range |
| FMAX_GHZ | blocks.mmd_bound: the MMD at M = 10 at 1.1 times half of FAST_GHZ, the fastest input the cold start gives it, as a lower bound on fmax |

The model bench also prints start_trim_step_ghz, the rate step from the code found to the next
code up. The testbench does not use it when it has both ends, and draws the free rate as two
straight lines, from code 0 to FREE_CODE and from there to code 31.

## Runs on the five-bit divider

All on the schematic, one run at a time on the eight-core machine, with other engineers'
simulations on it. Loop and jitter figures are from the model, and random jitter is an estimate
from .noise and simulated sensitivities. CPU times are from /usr/bin/time around signoff.

    signoff sim signoff/hazel.toml model --corner tt --samples 0 -j 1 --out build/signoff/i_model_tt   (commit 96b9157)
    signoff sim signoff/hazel.toml model --corner ss --samples 0 -j 1 --out build/signoff/i_model_ss   (commit 72dc85d)
    signoff sim signoff/hazel.toml model --corner ff --samples 0 -j 1 --out build/signoff/i_model_ff   (commit 72dc85d)

Commit 72dc85d adds only tests and test cases to 96b9157.

| figure | tt | ss | ff |
|---|---|---|---|
| start_trim_code (ilfd bench's code) | 12 (12) | 10 (10) | 14 (14) |
| start_free_ghz | 0.4922 | 0.4988 | 0.4876 |
| start_free_lowest_ghz / start_free_highest_ghz | 0.2853 / 0.7293 | 0.3737 / 0.6767 | 0.2992 / 0.6906 |
| start_trim_step_ghz | 0.0156 | 0.0109 | 0.0127 |
| start_fast_ghz / start_slow_ghz | 1.4307 / 0.7760 | 1.2329 / 0.6129 | 1.7246 / 1.0368 |
| start_fmax_ghz (lower bound) | 0.7869 | 0.6781 | 0.9486 |
| KVCO (GHz/V) | -0.5867 | -0.5211 | -0.6214 |
| Icp up / dn at 50 uA (uA) | 48.732 / 48.699 | 40.612 / 40.593 | 58.776 / 58.712 |
| R1 (kOhm), C1 (pF), C2 (pF) | 7.118, 47.549, 1.7162 | 8.517, 53.331, 1.9249 | 5.950, 42.069, 1.5186 |
| cold start: trim, band, attempts, cal_fail, assertions | 12, 15, 1, 0, 0 | 10, 7, 1, 0, 0 | 15, 31, 1, 0, 0 |
| start_us (cold_start, at most 30) | 27.80 | 27.80 | 27.80 |
| bw_mhz, peaking_db, pm_deg | 2.537, 1.77, 61.1 | 2.194, 1.54, 63.0 | 2.795, 2.13, 58.3 |
| spread_pct, profile_err_pct | 0.5071, 0.0199 | 0.5070, 0.0187 | 0.5073, 0.0209 |
| rj_ps (estimate, at most 15) | 9.024 | 11.370 | 8.463 |
| rj_spread_ps (estimate, stretch, at most 70) | 88.2, missed | 71.5, missed | 102.1, missed |
| start_cpu_s | 112.3 | 110.9 | 133.1 |
| cpu_s (whole bench, as printed) | 206.0 | 197.3 | 221.9 |
| user CPU s of the signoff process | 200.3 | 192.7 | 217.2 |

The codes, the rates and both ends are the ilfd bench's own figures at each corner
(runs/ilfd/release-0.3-runs.md), because the model run now calls the same calibration. Every
cold start locked in one attempt with no model assertion. Each log opens with an assertion
message at 0.0 ns, before reset, which the testbench leaves out of its count by design. Every loop
row holds, and the loop figures moved by at most 2.2% (bandwidth at ss) from the release 0.2 runs
below, with the VCO and pump figures of the merged circuits. random_jitter_spread and
area_estimate remain missed stretch rows.

At ff the cold start's search ends at code 15 where the calibration found 14. The model's rate
from code 14 up follows the straight line to code 31 (0.0119 GHz a code), so code 15 reads 0.4995
GHz (count 63) where the chip-timed run measured 0.5003 GHz (count 64). The start still locks in
one attempt, but the model's code can differ by one from the chip's near a count boundary.

start_us is 27.80 us at every corner, against 22.12 us on the four-bit divider. The five-bit logic
sets it. The searches take a fixed number of count windows and lock_detect a fixed number of good
windows, so it moves only where a corner changes a search's outcome or needs a retry. The four-bit
tt parameters on the five-bit logic also locked at 27.80 us (with the assertions of
doc/failures/cold-start-four-bit-divider-figures.md).

The cold start's share of the run grew from 70 to 88 CPU s to 111 to 133 CPU s, mostly the
calibration's two transients. The whole bench stays
within 5 CPU-minutes a corner (3.3 to 3.7).

## Runs on the four-bit divider (release 0.2)

These runs took FREE_CODE, FREE_GHZ and TRIM_STEP from the model bench's own four-bit search, with
the VCO stopped (taps at vdda through 2.4 kOhm), each code started from the divider's enable edge
with no start kick and timed over 40 ns after the sequencer's 320 ns wait. That search has been
replaced by the ilfd bench's calibration.

All on the schematic, one run at a time or two side by side on the eight-core machine with
nothing else of ours running. Loop and jitter figures are from the model, and random jitter is an
estimate from .noise and simulated sensitivities.

    signoff sim signoff/hazel.toml model --corner tt --samples 0 -j 1 --out build/signoff/r_model_tt   (commit 4b4fded)
    signoff sim signoff/hazel.toml model --corner ss --samples 0 -j 1 --out build/signoff/r_model_ss   (commit 41e1865)
    signoff sim signoff/hazel.toml model --corner ff --samples 0 -j 1 --out build/signoff/r_model_ff   (commit 41e1865)

Commit 4b4fded differs from 41e1865 only in where the trim width and the ilfd_bias port list are
kept. ss and ff ran side by side.

| figure | tt | ss | ff |
|---|---|---|---|
| trim codes tried (divider GHz) | 8 (0.5706), 4 (0.4057), 6 (0.4909), 7 (0.5308) | 8 (0.5702), 4 (0.4611), 6 (0.5182), 5 (0.4905) | 8 (0.5203), 4 (0.3789), 6 (0.4505), 7 (0.4847) |
| start_trim_code | 6 | 5 | 7 |
| start_free_ghz | 0.4909 | 0.4905 | 0.4847 |
| start_trim_step_ghz | 0.0399 | 0.0277 | 0.0356 |
| start_fast_ghz / start_slow_ghz | 1.4574 / 0.7816 | 1.2582 / 0.6169 | 1.7511 / 1.0437 |
| start_fmax_ghz (lower bound) | 0.8016 | 0.6920 | 0.9631 |
| Kvco (GHz/V) | -0.5932 | -0.532 | -0.623 |
| Icp up / dn at 50 uA (uA) | 48.733 / 48.699 | 40.613 / 40.592 | 58.777 / 58.711 |
| R1 (kOhm), C1 (pF), C2 (pF) | 7.118, 47.549, 1.7162 | 8.517, 53.331, 1.9249 | 5.950, 42.069, 1.5186 |
| start_us (cold_start, at most 30) | 22.12 | 22.12 | 22.12 |
| bw_mhz, peaking_db, pm_deg | 2.566, 1.76, 61.2 | 2.244, 1.52, 63.0 | 2.802, 2.13, 58.3 |
| rj_ps (estimate) | 8.97 | 11.35 | 8.44 |
| start_cpu_s | 78.2 | 69.7 | 82.0 |
| cpu_s (whole bench) | 161.5 | 153.5 | 168.7 |

The codes found agree with the ilfd bench's (6, 5 and 7 in runs/ilfd/bias-repair.md), and the free
rates with the ilfd bench's to 0.3%, although the ilfd bench starts the ring with a current kick
and times it after 20 ns. Every loop figure is the same as on commit 575b6c3.

The whole bench stays within 5 CPU-minutes a corner (2.6 to 2.8). The cold start's own share
grew from 14.3 CPU-seconds (the model bench at tt on commit 575b6c3, cpu_s 103.0, run alone in
build/signoff/base_model_tt) to 70 to 82, most of it the four divider runs at about 13 s each.

The mmd bench's decks changed after these runs (rshunt, a longer duty run, run held low for 12
input cycles), and the MMD bound uses them. The model bench at tt was run again on commit ab1cdfa
(`--out build/signoff/u_model_tt`, load average about 6.5): the same figures, start_fmax_ghz
0.8016 and start_us 22.12, with start_cpu_s 87.7 and cpu_s 187.8.

### Why start_us did not move

start_us is still 22.12 us at all three corners, now because the logic sets it. The band and trim
searches take a fixed number of count windows, and lock_detect declares lock after a fixed
number of good windows, so the time to lock is the same whenever each search ends in one attempt
and the loop settles inside the first lock windows. We checked this on the tt parameters of this
run (tests/cases/cold_start/model_tt.txt as it then was) by running the cold-start bench under Icarus with one
parameter changed at a time: Kvco halved, the pump at half its current, C1 doubled, the free rate
at 0.47 GHz, a trim step of 0.02 GHz, and the band ends of the ss and ff runs. Each locked at
22.12 us in one attempt. Band 0 at 0.9 GHz (and band 31 at 0.5 GHz) moves it to 22.56 us, because
the loop must then pull vctl away from vmid, and band 0 at 0.6 GHz ends in cal_fail after three
attempts (tests/test_cold_start.py keeps both cases). So the figure now follows the blocks, but
only changes where a corner changes a search's outcome or needs a retry.

### Not run (release 0.2)

The cold start at the crossings and with mismatch samples was not run here. tests/cases/model_corners.txt
still feeds the logic bench, and model/ilfd_model.sv still sets the lock range as a share of twice
the free rate; both are the other half of the design review's W3 and are not changed here.
