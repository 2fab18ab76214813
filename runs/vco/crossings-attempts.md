# VCO at the crossings: attempts

The vco bench missed two own rows at the crossings of runs/crossings/vco.md: vco_band_step at ss_cold (4.94%, at most 4) and vco_gain at ff_high_passives (-0.794 GHz/V, -0.75 to -0.35). Every figure here is from the schematic. Bench runs went through signoff, two at a time on the shared machine, with `--out build/signoff/NAME`. The signoff corners used `signoff sim signoff/hazel.toml vco --corner CORNER --samples 0 -j 1`, and the crossings the development configuration build/dev/crossings.toml (not committed), for example `signoff sim build/dev/crossings.toml vco --corner ss_cold --samples 0 -j 1`.

## Baseline

Commit 894ba0c, run again at the two crossings that missed (base_ss_cold, base_ffhp). The figures match runs/crossings/vco.md.

| figure | ss_cold | ff_high_passives |
|---|---|---|
| step_pct | 4.94, code 0 to 1 | 3.91, code 0 to 1 |
| bit weights in period at vmid (ps) | 40.2, 65.5, 126.4, 247.8, 486.0 | 30.1, 58.2, 115.3, 226.8, 440.5 |
| kvco_ghz_per_v | -0.5089 | -0.7941 |
| band_code | 6 | 9 |

## Finding the causes

Development runs under build/dev, not through signoff, with the bench's circuit and its frequency measurement over a 2 ns settle and the rest of a 9 ns run (11 ns for the full columns and the single points below). They read a few codes at vmid at ss and -40 C and at ss and 125 C (ss_cold with its temperature changed), so their frequencies are within about 1% of the bench's.

| variant of 894ba0c | bit weights at -40 C (ps) | bit weights at 125 C (ps) | bit 0 over bit 1, cold and hot |
|---|---|---|---|
| as committed | 40.1, 65.5, 126.3, 248.0, 487.5 | 27.6, 55.0, 111.5, 224.2, 446.2 | 0.61, 0.50 |
| switches of twice the width | 38.2, 63.3, 120.9, 236.5, 460.4 | 26.3, 55.5, 110.6, 219.8, 432.1 | 0.60, 0.47 |
| ties replaced by 1 GOhm | 55.2, 74.5, 136.3, 258.8, 500.7 | 50.6, 67.1, 123.8, 237.1, 460.8 | 0.74, 0.75 |
| bit 0 one 1.44 um plate on stage 1 only | 29.1, 65.4, 126.5, 248.0, 488.1 | 24.0, 54.8, 111.3, 223.7, 446.0 | 0.45, 0.44 |

The switch resistance does not set the weights. The ties do, because a tie's gate loads the ring node only while the node is above |Vtp|, which holds for less of the cycle at -40 C. Bit 0 had two ties for half the weight of bit 1 and moved most. With bit 0 on one stage with one tie it follows bit 1 over temperature (doc/failures/vco-band-step-cold.md). The plate sizes of bits 0 to 3 were then set from the weights at both temperature ends, so that the largest step is about equal at the cold fast end and at the hot step into bit 4. A full column of 32 codes at vmid at ss_cold gave 3.78% (code 1 to 2), and at ss 3.80% (code 15 to 16).

Without the middle-node tie of the old bit 0 the ring was about 2% faster at both ends of the bank. Code 31 at 1.26 V at ss_low_passives ran at 0.9022 GHz against 0.8877 GHz before, over the 0.9 GHz that vco_cover_low allows. One off-state tie on each output (Xfillp, Xfilln) gives that load back.

The gain's cause is in doc/failures/vco-gain-passives.md. The fixed part of the tail current goes as 1/R, the control device's transconductance does not, so Kvco at the lock point goes up with the resistor corner. Two development runs at ff, 1.89 V, -40 C on commit c50b593 (band search at vmid, then the bench's lock and gain steps) split the passive corner:

| resistors, capacitors | band | lock_vctl_v | kvco_ghz_per_v |
|---|---|---|---|
| low, low (ff, bench) | 31 | 1.0076 | -0.6226 |
| high, low | 19 | 0.9516 | -0.7853 |
| low, high | 17 | 0.9672 | -0.6086 |
| high, high (ff_high_passives, bench) | 9 | 0.9640 | -0.7976 |

## Attempt 1: bank, fixed ties and a narrower control device

The bank above, the fixed ties, and the control device of the stages and the replica at w 0.58 um rather than 0.625, which lowers every gain by about 7% where the fixed current dominates. Not committed.

| figure | ss_low_passives | ff_high_passives |
|---|---|---|
| step_pct | 3.20 | 3.58 |
| kvco_ghz_per_v | -0.3574 | -0.7732, missed |
| band_code, lock_vctl_v | 31, 0.894 | 8, 0.9641 |
| cover_low_ghz | 0.8798 | 0.4737 |
| loaded_high_ghz | 1.4543 | 1.3357 |
| cpu_s | 209.9 | 248.1 |

tt, ss and ff were not run. Code 0 at 0.45 V at ss ran at 1.3737 GHz against 1.4196 GHz before (development run), so the fast end also lost 3%. Verdict: dropped. The cut took 8.6% off the gain at low resistors but only 2.6% at high resistors, and the spread grew from 2.03 to 2.16 against the row's 2.14, so narrowing the control device alone cannot meet both ends.

## Attempt 2: bank and fixed ties (kept)

Commit c50b593 (the commits after it change comments and records only). Bit 0 as one 1.45 um plate with one tie switched on stage 1 only, bits 1 to 3 at 1.14, 1.105 and 1.085 um, bit 4 unchanged at 1.085 um, one fixed tie on each stage output. The control device stays at 0.625 um.

| figure (row) | tt | ss | ff | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| step_pct (at most 4) | 3.30 | 3.72 | 3.12 | 3.86 | 3.85 | 3.22 | 3.59 |
| worst step | 15 to 16 | 15 to 16 | 15 to 16 | 0 to 1 | 15 to 16 | 15 to 16 | 3 to 4 |
| kvco_ghz_per_v (-0.75 to -0.35) | -0.5925 | -0.5323 | -0.6226 | -0.5171 | -0.6314 | -0.3913 | -0.7976, missed |
| cover_low_ghz (at most 0.9) | 0.6104 | 0.4998 | 0.8031 | 0.5031 | 0.7916 | 0.8868 | 0.4775 |
| cover_high_ghz (at least 1.1) | 1.6819 | 1.4149 | 2.0693 | 1.4268 | 1.9626 | 1.8370 | 1.6865 |
| overlap_pct (at least 25) | 1049.2 | 759.0 | 1260.0 | 577.7 | 944.6 | 621.2 | 1444.1 |
| loaded_low_ghz (at most 0.9) | 0.5539 | 0.4582 | 0.7221 | 0.4605 | 0.7032 | 0.7821 | 0.4477 |
| loaded_high_ghz (at least 1.1) | 1.3674 | 1.1625 | 1.6672 | 1.1582 | 1.5933 | 1.4880 | 1.3789 |
| f16_ghz | 0.9885 | 0.8048 | 1.2705 | 0.7924 | 1.2472 | 1.2584 | 0.8480 |
| band_code | 15 | 7 | 31 | 7 | 31 | 31 | 9 |
| lock_vctl_v | 0.9399 | 0.8954 | 1.0076 | 0.8824 | 0.9015 | 0.9392 | 0.9640 |
| cpu_s | 197.7 | 171.4 | 193.9 | 225.6 | 198.4 | 168.3 | 214.7 |

Bit weights in period at vmid, bits 0 to 4 (ps): 20.8, 36.5, 77.6, 158.2, 321.6 at tt; 25.3, 50.6, 107.1, 218.8, 445.4 at ss; 31.1, 60.4, 121.5, 241.9, 485.8 at ss_cold; 27.1, 53.3, 110.5, 221.2, 439.8 at ff_high_passives.

Against commit 894ba0c (runs/vco/noise-attempts.md, final figures, and runs/crossings/vco.md) the gain at the lock point moved by at most 1.6% at any corner (tt -0.5880 to -0.5925, ss -0.5247 to -0.5323, ff -0.6209 to -0.6226), so the loop bench was not rerun. The bands at 1.0 GHz are the same at every corner and at three crossings. At ss_cold the search now ends one code higher (7 against 6). The fast end at ss with the extra load (loaded_high_ghz) is 1.1625 GHz against 1.1634 GHz, and ff still locks in band 31 at 1.008 V.

Verdict: vco_band_step is met at every corner and crossing, with 3.86% at ss_cold the largest. The steps at the hot corners grew (ss 3.35 to 3.72%, tt 2.93 to 3.30%), because the low plates now sit between the two temperature ends. vco_gain is still missed at ff_high_passives with -0.7976 GHz/V. It stays in signoff/pending under crossings with its best figure, -0.773 GHz/V from attempt 1, which was dropped because it narrows ss_low_passives to -0.357.

## Attempt 3: degenerated control device (development runs only)

On top of commit c50b593, a res_high_po resistor of w 0.35, l 1.6 um (about 1.5 kOhm) in the source of each control device, four in parallel in the replica, and the control devices widened from 0.625 to 0.875 um to win back part of the gain. The resistor makes the control transconductance follow 1/R in part, as the fixed load current does. Not committed and not run through signoff. The gain runs search the band at vmid and then take the bench's lock and gain steps, with runs sized from spans rather than from the bench's table. The two single points use the 11 ns runs of the screening above.

| figure | tt | ss | ff | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|
| band at 1.0 GHz | 14 | 7 | 29 | 31 | 6 |
| lock_vctl_v | 0.9325 | 0.8659 | 0.9636 | 0.9556 | 0.9600 |
| kvco_ghz_per_v | -0.5008 | -0.4407 | -0.4917 | -0.3679 | -0.6125 |
| code 31 at vdd - 0.45 V (GHz) | | | 0.8171 | 0.8985 | |
| code 0 at 0.45 V (GHz) | | 1.3652 | | | |

The spread of the gain over these corners falls from 2.04 to 1.66, inside the row's 2.14, and at ff 1.0 GHz moves from band 31 to band 29. A slightly wider control device would centre the gains in the row. But every band now tunes over a narrower range: code 31 at the top of the pump's range at ss_low_passives runs at 0.8985 GHz (0.8868 GHz in the bench on c50b593), at the edge of the 0.9 GHz cover row, and code 0 at the bottom of the range at ss is 4% slower (1.3652 against 1.4196 GHz before the bank change), which leaves vco_loaded_high about 1.5% of room there. Widening the bank to win back the cover ends would raise the band step at ss_cold again. Verdict: not kept. It needs a new plan for the bank's span and each band's tuning range together, with the vco, loop and noise benches at every corner, and that did not fit in this pass. The gain row stays missed at ff_high_passives with the figures of attempt 2.

## Other benches on commit c50b593

| bench | figure | row | tt | ss | ff | commit 894ba0c (tt, ss, ff) |
|---|---|---|---|---|---|---|
| vco_drift | drift_margin_mv | at least 0 | not run | 361.0 | 359.3 | 387.5, 379.8, 359.7 |
| vco_drift | cpu_s | | not run | 77.9 | 75.0 | |
| supply | tie_pp_ps | at most 20 | not run | 15.49 | not run | 11.15, 14.93, 9.58 |
| supply | duty_pct | 45 to 55 | not run | 51.28 | not run | 51.06, 51.26, 50.45 |
| supply | cpu_s | | not run | 187.6 | not run | |
| model | rj_ps, random_jitter (at most 15) | | 9.328 | 11.784 | 8.899 | 9.14, 11.46, 8.68 |
| model | rj_bias_total_ps | | 6.830 | 7.761 | 6.849 | |
| model | rj_ring_ps | | 6.096 | 8.648 | 5.450 | 5.833, 8.162, 5.110 (ca7123d) |
| model | band_code, lock_vctl_v | | 15, 0.9408 | 7, 0.8963 | 31, 1.0081 | |
| model | kvco_ghz_per_v | | -0.5931 | -0.5320 | -0.6229 | -0.5892, -0.5257, -0.6224 |
| model | bw_mhz (1 to 4) | | 2.3447 | 2.0369 | 2.5865 | 2.330, 2.011, 2.585 |
| model | peaking_db (at most 3) | | 2.00 | 1.73 | 2.41 | 2.01, 1.75, 2.41 |
| model | pm_deg (at least 50) | | 59.89 | 62.22 | 56.43 | 59.9, 62.2, 56.4 |
| model | rj_spread_ps (stretch, at most 70) | | 82.957 | 68.328 | 94.875 | 82.4, 67.4, 94.8 |
| model | area_mm2 (stretch, at most 0.05) | | 0.0524 | 0.0524 | 0.0524 | 0.0524 |
| model | cpu_s | | 158.9 | 144.3 | 167.6 | |

The commit 894ba0c column is the CI record of release 0.2 (README), apart from rj_ring_ps, which is from runs/vco/noise-attempts.md. Every row these benches judge is met as before, and the stretch rows random_jitter_spread and area_estimate are missed as before. The noise budget still holds. random_jitter rose by 0.2 to 0.3 ps, mostly from the ring's own devices (rj_ring_ps up by 5 to 6%). supply_jitter at ss rose from 14.93 to 15.49 ps. The loop bench was not run, because the gain at the lock point moved by less than 2% at tt, ss and ff. The model bench judges the ring's noise from the tap stage and assumes that the three stages match. With bit 0 on stage 1 alone they differ by the LSB's plate in the odd bands, about 5 fF on each output of stage 1 at tt against some 42 fF on a ring node at code 0 (doc/failures/vco-fast-end.md), so the ring figure carries that much more uncertainty. The bands at the lock point are all odd (15, 7 and 31).
