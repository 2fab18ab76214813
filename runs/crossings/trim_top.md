# trim_top bench at the crossings

The trim_top bench was run once at each of the four crossings on commit cb943ee, the release 0.3
circuits with the 5-bit divide-by-2 trim, on the schematic. The runs came from `make -j 4 -k
crossings` (benches/crossings.toml, command in runs/crossings/run-time.md), which starts each as, for example,
`signoff sim benches/crossings.toml trim_top --corner ss_cold --samples 0 -j 1 --out build/crossings/trim_top/ss_cold`.
The four trim_top runs went side by side on the shared machine (load average about 7 on eight
cores).

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_low_passives | ss | 1.71 | 125 | low |
| ff_high_passives | ff | 1.89 | -40 | high |

## Figures

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| trim_code (ilfd bench's code) | 8 (7) | 20 (19) | 0 (0) | 31 (31) |
| codes tried, top (count) | 16 (76), 8 (63), 12 (71), 10 (67), 9 (65), 8 (63) | 16 (57), 24 (67), 20 (63), 22 (65), 21 (64), 20 (63) | 16 (98), 8 (85), 4 (77), 2 (73), 1 (70), 0 (68) | 16 (41), 24 (48), 28 (52), 30 (54), 31 (55), 31 (55) |
| free_ghz, top and ilfd bench | 0.4971, 0.4944 | 0.4922, 0.4965 | 0.5344, 0.5496 | 0.4340, 0.4446 |
| step_mhz | 12.82 | 9.93 | 14.43 | 7.51 |
| rate_gap_steps (trim_on_top, at most 1) | 0.207 | 0.427 | 1.057, missed | 1.418, missed |
| trim_count, trim_ok (trim_verify_on_top, 1) | 63, 1 | 63, 1 | 68, 0, missed | 55, 0, missed |
| scl_off_ua (scl_off_current, at most 1) | 0.0001 | 0.676 | 0.0261 | 0.0016 |
| out_off_ua (out_off_current, at most 1) | 0 | 0.4487 | 0.0158 | 0.0002 |
| parked_v (mmd_parked, at most 0.1) | 0 | 0.0003 | 0 | 0 |
| runt_pulses (enable_runts, 0) | 0 | 0 | 0 | 0 |
| turned_back_v | 0 | 0 | 0 | 0 |
| divider_start_ns | 10.6 | 60.5 | 19.5 | 83.5 |
| standby_ua | 130.67 | 368.07 | 196.65 | 135.31 |
| cpu_s | 567.5 | 481.8 | 514.5 | 565.2 |

The logic accepts a verifying count of 59 to 65 against its target of 64.

## The two passive crossings

At ss_cold and ff_hot_low every row is met, and the top picks one code above the ilfd bench's, as
at the signoff corners. At ss_low_passives and ff_high_passives both trim rows are missed,
because the 5-bit trim runs out at its ends:

- ss_low_passives: code 0 is the slowest setting and still runs at 0.5496 GHz in the ilfd bench's
  search (count 70) and 0.5344 GHz on the top (count 68). It would have to run about 10% slower to
  reach the count of 63 that the other crossings settle on.
- ff_high_passives: code 31 is the fastest setting and runs at 0.4446 GHz in the ilfd bench's
  search (count 56) and 0.4340 GHz on the top (count 55). It would have to run about 5% faster to
  reach 59, the lowest count the logic accepts, and about 12% faster to reach 63.

Both benches end on the same code at these two points (code_gap 0), so trim_on_top reads the
difference between the top's divider and the ilfd bench's at one code. That difference is 2.8% and
2.4% of the free rate, about what one code covers at the other crossings, where the top makes it
up by picking the next code. The trim_on_top miss is therefore the end of the trim range and not
a separate fault on the top. The same cause ends the model bench's cold start in cal_fail at both
points (runs/crossings/model.md).

The centre branch of ilfd_bias is 68 units and the five bits add 4 units a step, so the trim
spans 68 to 192 units, a current ratio of 2.8. The release 0.2 bias reached 5.7 with its
multiplying bit, and the design record of the release 0.3 divider expected these two crossings
to need about 4.1.

## Against release 0.2

On the release 0.2 circuits (ilfd_bias with 4 bits and the multiplying trim3) the top picked codes
4, 8, 0 and 12 and met every row of the bench at the four crossings. ss_cold and ff_high_passives
were then run with the 160 ns settle, ff_hot_low and ss_low_passives only with the earlier 15 ns
settle. The misses at ss_low_passives and ff_high_passives are new in release 0.3. enable_runts,
mmd_parked and the off currents hold at every crossing as before.
