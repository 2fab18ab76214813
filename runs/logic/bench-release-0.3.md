# Logic testbench and reset test with the 5-bit trim, the count loss and the band wait

`bash tests/rtl/logic.sh all` from the root of the worktree at commit 4d63f1f, Verilator 5.046
(build with -j 1) and Icarus 13.0, on the eight-core machine with other work running. The same
bench on the sources of commit 59ff523 (the reset test's div_clk still at 51.5 MHz) printed the
same case figures, with cpu_s = 150.2. `signoff sim signoff/hazel.toml logic` on commit e0004bf
printed failures=0, reset_unknown=0 and cpu_s=157.7, and met logic_bench and logic_reset at tt. The figures are from the RTL around the block models, on the provisional tables in
tests/cases/ (release 0.2 figures with the divider's codes doubled and its step halved), not from
a CI run of the 5-bit divider.

| figure | value |
|---|---|
| failures | 0 (23 cases, 181 checks) |
| reset_unknown | 0 (19 outputs, 12016 samples, through TRIM, BAND, CLOSE, ACQUIRE and RUN) |
| cpu_s | 154.1 (of which the Verilator build is most) |

| case | result | figures printed |
|---|---|---|
| cold_tt | pass | lock 27.80 us, trim 12, band 20, output 0.99998 GHz |
| cold_ss | pass | lock 27.80 us, trim 10, band 9, output 0.99998 GHz |
| cold_ff | pass | lock 28.22 us, trim 14, band 31, vctl 1.123 V, output 0.99999 GHz |
| band_search_ss | pass | band 0 at 0.9834 GHz at vmid, lock at vctl 0.823 V |
| cal_fail | pass | cal_fail after 74.48 us, three attempts |
| divider_drop | pass | out of lock for 500 detector cycles, count rule passed in 436, lock on attempt 2 after 61.92 us |
| no_lock | pass | cal_fail after 104.72 us |
| detector_release | pass | |
| lock_window | pass | |
| slip_slow, slip_fast | pass | lock lost after 31 and 33 cycles |
| spread_top | pass | mean output 0.99749 GHz over a period |
| step_with_enable | pass | depth 80000 LSB |
| relock | pass | lock lost 21 cycles after the upset, regained 11.82 us after the loss |
| standby | pass | lock 25.76 us after leaving standby |
| trim_step_4 | pass | trim 15 at 60.02 counts, verify count 60 |
| verify_59, verify_65 | pass | accepted, lock after 27.80 us |
| verify_58, verify_66 | pass | refused three times, cal_fail after 32.46 us |
| sample_4_old_step | pass | trim 5, verify count 59, lock |
| divider_stop | pass | loss_of_lock and lock down 14 reference cycles after the stop |
| band_wait_ff | pass | band search 4.04 us after vco_en, first count 64 at code 16 (1.0250 GHz settled, 0.9746 GHz had it not waited), band 17 |

The reset test's div_clk now runs at 47.6 MHz, so both searches pass their verifies and the test
reaches RUN. At 51.5 MHz a count window read 69 and every attempt ended at the trim verify, in
release 0.2 as well (outside its ± 4), so the test never left TRIM and FAIL.

The cold start grew from 22.12 us in release 0.2 by one trim window (about 1.7 us) and the 4 us
band wait. It stays under the 30 us of the cold_start stretch row by 1.8 us at ff in this bench.

## Fault

At commit 59ff523, tests/faults/band_search_sign.patch applied without change to a copy of rtl/
(`patch -p1` in /tmp), and `RTL_DIR=<copy>/rtl bash tests/rtl/logic.sh all` gave failures = 56 and
reset_unknown = 0, cpu_s = 198.5, exit 0 (the figure carries the failures). The same at commit
ab7ab57 gave failures = 56, reset_unknown = 0 and cpu_s = 217.0. Every case that runs
the band search failed. cal_fail, no_lock, verify_58, verify_66 and the four lock detect cases
passed, since they end in cal_fail either way or do not use the band search.

## Before the change

`signoff sim signoff/hazel.toml logic` on commit 575b6c3 (release 0.2) gave failures=0,
reset_unknown=0 and cpu_s=118.1 on the same machine.
