# Logic testbench, reset test and the band_search_sign fault

`bash tests/rtl/logic.sh all` from the root of the worktree at commit 6736d7d, Verilator 5.046 and
Icarus 13.0, on the eight-core machine with other work running. The same script was also run as a
signoff command bench from a scratch copy, with the [[bench]] entry below added to that copy's
signoff/hazel.toml only (`signoff sim signoff/hazel.toml logic --corner tt`). It printed
failures=0, reset_unknown=0 and cpu_s=65.2, and met both logic rows at tt.

| figure | value |
|---|---|
| failures | 0 (15 cases, 109 checks) |
| reset_unknown | 0 (19 outputs, 12016 samples) |
| cpu_s | 64.1 |

Most of the CPU time goes to the Verilator build (43 to 53 s in separate timings), and the bench
itself runs in about 8 s. That is over the 1 minute that the hazel-spread architecture (Benches
and run time) gives the logic bench.

| case | result | figures printed |
|---|---|---|
| cold_tt | pass | lock 21.78 us, trim 8, band 12, output 0.99999 GHz |
| cold_ss | pass | lock 21.78 us, trim 6, band 1, output 0.99999 GHz |
| cold_ff | pass | lock 21.78 us, trim 11, band 31, output 0.99999 GHz |
| band_search_ss | pass | band 0 at 0.9903 GHz at vmid, lock at vctl 0.836 V |
| cal_fail | pass | cal_fail after 57.06 us, three attempts |
| divider_drop | pass | divider out of lock for 500 cycles, count rule passed in 436, lock on attempt 2 |
| no_lock | pass | cal_fail after 87.30 us, count rule passed in 1308 of 1497 unlocked cycles |
| detector_release | pass | release 10.00 ns after the MMD start, first edges 0.04 ns apart, first pulse 0.24 ns |
| lock_window | pass | |
| slip_slow | pass | lock lost after 31 cycles |
| slip_fast | pass | lock lost after 33 cycles |
| spread_top | pass | mean output 0.99749 GHz over a period |
| step_with_enable | pass | depth 80000 LSB |
| relock | pass | lock lost 18 cycles after the upset, regained 11.40 us after the loss |
| standby | pass | lock 19.74 us after leaving standby |

All three corners lock at the same time because the searches take a fixed number of reference
cycles and each loop settles inside the first 64 clean cycles after the close.

## Fault

A copy of the worktree at the same commit (`cp -r`) was patched with
`patch -p1 < tests/faults/band_search_sign.patch` and `bash tests/rtl/logic.sh bench` was run in
it. It exited 1 with failures = 50 and cpu_s = 69.6. Every case that runs the band search failed
(at tt the search ran away from 1.0 GHz, every verification failed and cal_fail came after three
attempts). no_lock passed, since it ends in cal_fail either way, and the four lock detect cases
passed, since they do not use the search.

## Entry used for the signoff run

```toml
[[bench]]
name = "logic"
command = "bash tests/rtl/logic.sh all"
no_corners = "the logic and its testbench are digital; the block models carry their own corner table, so no transistor corner bears on the run"
```

## After the block repairs

The corner table tests/cases/model_corners.txt now holds the release 0.2 blocks (the VCO of the
noise pass, the repaired divider bias with its new trim, the pump with its reference from vref,
and the mmd bench's coarser search at ss), and the filter model holds the 47.6 pF C1. The ss
fast-end case (band_search_ss) now slows every band by 18% instead of 3%, because the faster VCO
put band 0 at 1.17 GHz at vmid at ss. The sequencer waits 16 cycles for the divide-by-2 to start
(doc/failures/top-divider-start-runt.md), and the bench counts every edge that breaks the start
and stop order. In the CI run of commit da3d80e the bench gave 0 failures and the reset test 0
unknown outputs. The cold starts locked after 22.12 us at tt (trim 6, band 20), 22.12 us at ss
(trim 5, band 9) and 22.58 us at ff (trim 7, band 31, vctl 1.118 V), and band_search_ss ended
at band 0 and locked after 22.12 us.
