# Stretch rows: spread-on jitter and area

Two stretch rows were missed in the CI run of release 0.2 (commit da3d80e): random_jitter_spread
(model.rj_spread_ps, at most 70 ps) at 82.4, 67.4 and 94.8 ps at tt, ss and ff, and area_estimate
(model.area_mm2, at most 0.05 mm2) at 0.0524 mm2. Every run below is the model bench,

    signoff sim signoff/hazel.toml model --corner tt --samples 0 -j 1 --out build/signoff/NAME

and the same with ss and ff, unless another bench is named. The block figures are from the
schematic at the corner, and the loop and jitter figures are from the loop model and the noise
budget fed by them. Jitter is an estimate from .noise and simulated sensitivities, not from a
noise transient. The machine was shared with other benches during every run.

## Check of the spread-on figure

The bench takes the loop at the mean N of 19.95, leaves the triangle out and adds the MASH 1-1's
quantisation error, moved to the divider edge at two VCO cycles a modulus unit because N = 2 M.
The error reaches the edge through one difference, so its phase at the detector is
(2 pi 2 / N)^2 4 sin^2(pi f Tref) Tref / 6 rad^2/Hz. It is shaped by N G / (1 + G) with the
detector's half-period lag and integrated from 10 kHz to 25 MHz like the other sources.

We checked this against the RTL's own moduli. A bit-exact Python copy of rtl/profile.sv and
rtl/mash.sv gave the same 4757 moduli as the Icarus run of benches/spread_modulus_tb.sv from the
first modulus other than 10 onwards. Over 200000 periods it gave moduli 8 to 11 with a mean of
9.9748. The divider edge's error, the running sum of M less 9 and the profile's fraction, was
0.4084 units rms against 0.4082 for the first difference of a uniform unit error. Through the tt
loop of the baseline run below, the sequence's spectrum (Welch, 32768 points) gave 84.2 ps and
the formula 84.7 ps. The order, the doubled step, the sampling at the reference rate, the band and
the removal of the triangle are therefore as the specification and the plan describe, and the
measurement was left as it was. Two tests now hold it (tests/test_model_noise.py, MashTest): the
formula's total phase variance must be 2/12 unit^2, and a MASH 1-1 run on the profile's fraction
must give the formula's jitter within 5%. A factor of 2 in the error's density fails both.

## Check of the area figure

The area estimate counted the devices of hazel_pll and the kit cells it instantiates (the
detector's flip-flops, the clock buffer), but not the logic, which is part of the IP. A plain
yosys synthesis of rtl/ to sky130_fd_sc_hd (tt library, `synth -flatten`, `abc`) gives
17606 um2 of cells for hazel_logic, 1737 cells with 343 flip-flops. The estimate now adds that
figure (model/area.py, printed as area_logic_mm2 beside area_analog_mm2), without placement
density, as the analog devices are counted without routing. The row's figure rises from 0.0524
to 0.0700 mm2 on the release 0.2 circuits. The register block of release 0.4 will add to it.

## Baseline

Runs stretch_base_tt, _ss and _ff at commit 894ba0c (the release 0.2 tree) gave the CI figures
again.

| figure | tt | ss | ff |
|---|---|---|---|
| R1 (kOhm), C2 (pF) | 6.496, 1.716 | 7.771, 1.925 | 5.432, 1.518 |
| bw_mhz, peaking_db, pm_deg at 50 uA | 2.331, 2.01, 59.9 | 2.012, 1.75, 62.2 | 2.585, 2.41, 56.4 |
| rj_ps | 9.14 | 11.46 | 8.68 |
| rj_mash_ps | 81.92 | 66.46 | 94.41 |
| rj_spread_ps | 82.42 | 67.44 | 94.81 |

## Spread-on jitter

### Attempt 1: the pump at 37.5 uA with spread on

The MASH term falls as the loop narrows, so spread on takes the PUMP register's 37.5 uA setting
and spread off keeps 50 uA. The bench's loop rows now take the worst of the two modes: the
bandwidth farthest from the nominal 2 MHz by ratio, the largest peaking and the smallest margin.
The spread rows and the spread-on jitter use the 37.5 uA loop, with the pump's noise taken at
that setting. Runs stretch_a1_tt, _ss and _ff, on the release 0.2 circuits.

| figure | tt | ss | ff |
|---|---|---|---|
| bandwidth, spread on (MHz) | 1.781 | 1.524 | 2.003 |
| peaking, spread on (dB) | 2.41 | 2.10 | 2.87 |
| margin, spread on (deg) | 57.5 | 60.4 | 53.4 |
| spread_pct, profile_err_pct | 0.5075, 0.0192 | 0.5074, 0.0171 | 0.5080, 0.0209 |
| rj_mash_ps | 60.95 | 49.46 | 70.33 |
| rj_spread_ps | 61.88 | 51.25 | 71.06 |

Every non-stretch row of the bench holds, with spread on now the worst mode for peaking and margin
at every corner. The row is met at tt and ss and missed at ff by 1.1 ps. The peak phase error with
spread on, which the lock detector's 5 ns window must clear, stayed at 2.05 to 2.11 ns. The
stretch_a1_ss run's area figure is left out, because the filter of attempt 2 was already in the
tree when it printed. Verdict: not kept, because the narrower loop misses peaking and margin at a
crossing (see Outcome).

### Attempt 2: a lower pole from a larger C2 and R1

Half of the MASH term lies above 8 MHz, where the loop of release 0.2 falls at only 20 dB a
decade up to its C2 pole near 15 MHz. A sweep of the loop model over C2 and R1, with each
corner's block figures from the baseline runs, showed that doubling C2 lowers the term most for
the margin it costs, and that raising R1 by 1.15 wins that margin back by lifting the crossover
against the zero. circuits/loop_filter.spice was given C2 as two 29 um units (3.41 pF) and R1 at
l = 31 um (7.42 kOhm fitted at tt), with C1 unchanged, which puts the pole at 6.7, 5.0 and
9.1 MHz at tt, ss and ff. Spread on stays at 37.5 uA. The filter's real-number model and the
filter_swap fault followed the new values, on a branch that was not merged. Every run of this attempt was made on
that branch's working tree.

Model bench, runs stretch_a2_model_tt, stretch_a2_model_ss and stretch_a2_ff:

| figure | tt | ss | ff |
|---|---|---|---|
| R1 (kOhm), C2 (pF) | 7.417, 3.416 | 8.876, 3.832 | 6.200, 3.021 |
| bandwidth, spread off / on (MHz) | 2.751 / 2.046 | 2.394 / 1.780 | 2.995 / 2.248 |
| peaking, spread off / on (dB) | 1.96 / 2.29 | 1.74 / 2.02 | 2.32 / 2.70 |
| margin, spread off / on (deg) | 55.1 / 55.1 | 55.9 / 56.7 | 53.6 / 52.5 |
| spread_pct, profile_err_pct | 0.5082, 0.0196 | 0.5084, 0.0181 | 0.5085, 0.0209 |
| rj_ps (at most 15) | 9.35 | 11.81 | 8.80 |
| rj_mash_ps | 53.94 | 42.38 | 64.62 |
| rj_spread_ps (at most 70) | 55.01 | 44.51 | 65.41 |

The other benches that hold loop_filter were run on the same netlist at tt, ss and ff (runs
stretch_a2_BENCH_CORNER, the loop at about 19 CPU-minutes a corner). The release 0.2 figures are
those of its CI run.

| row | limit | release 0.2 (tt, ss, ff) | attempt 2 (tt, ss, ff) |
|---|---|---|---|
| lock_typical, lock_all (loop) | at most 100 ps | 26.7, 74.1, 12.5 | 28.7, 69.8, 12.9 |
| model_agreement (loop) | at most 20% | 3.16, 4.70, 3.29 | 3.81, 5.27, 3.95 |
| power (loop) | at most 12 mW | 6.266, 5.123, 7.504 | 6.266, 5.123, 7.504 |
| supply_jitter (supply) | at most 20 ps | 11.15, 14.93, 9.58 | 10.98, 14.84, 9.18 |
| ref_spur (pump) | at most -35 dBc | -74.57, -71.68, -76.87 | -80.30, -77.54, -82.09 |
| pump_mismatch, filter_leakage (pump) | 5%, 1000 pA | 0.115, 0.176, 0.137%; 12.4 pA | 0.115, 0.176, 0.137%; 12.4 pA |
| pfd_reset_hold (pfd_reset) | at most 5 mV | 0, 0.0002, 0 | 0, 0.0002, 0 |
| trim_top rows | | met, enable_runts 1 at ss | met, enable_runts 1 at ss |

lock_start_error stayed at 1421.8, 1429.6 and 1436.8 ps. enable_runts at ss is the miss already
on the pending list (the divider's first pulse through the MMD's power-up clock gate), and does
not involve the filter. The logic bench (signoff sim ... logic) passed with no failures and no
unknown outputs on the new real-number filter, and `make rtl` and the unit tests (371) passed.
The filter_swap fault, applied with `patch -p1` to a copy of the working tree outside it, still
fails phase_margin at every corner (-2.5, -1.9 and -3.2 deg), with peaking of 26 to 31 dB.

Verdict: met random_jitter_spread at tt, ss and ff (65.4 ps at the worst corner), but not kept,
because with spread on it misses two binding rows at a crossing (below and Outcome). The costs were 0.0009 mm2 of MIM for the second C2 unit, 0.1 to 0.4 ps more rj_ps, and 3 to 6 deg
less margin with spread off (53.6 deg at ff against 56.4).

### At the crossings

The model bench was run at the four crossings of build/dev/crossings.toml on the filter of
attempt 2 (runs stretch_a2_x_CORNER).

| figure | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| Kvco (GHz/V) | -0.516 | -0.628 | -0.391 | -0.792 |
| bandwidth, spread off / on (MHz) | 2.302 / 1.716 | 3.014 / 2.250 | 1.880 / 1.468 | 3.656 / 2.745 |
| peaking, spread off / on (dB) | 1.87 / 2.18 | 2.17 / 2.53 | 2.85 / 3.35 | 1.59 / 1.71 |
| margin, spread off / on (deg) | 56.1 / 56.1 | 54.1 / 53.5 | 51.9 / 48.9 | 52.1 / 55.2 |
| rj_ps | 8.26 | 13.04 | 10.81 | 9.21 |
| rj_spread_ps | 43.2 | 65.0 | 41.4 | 67.7 |

With spread on, ss_low_passives misses peaking (3.35 dB) and margin (48.9 deg), because Kvco is
lowest there and the crossover at 37.5 uA comes close to the zero. The same block figures with
the release 0.2 filter give 3.05 dB with spread off at 50 uA and 3.61 dB with spread on at
37.5 uA (loop model, not run), so that crossing was already over 3 dB on the present VCO. 

### Attempt 3: 25 uA with spread on, or a third-order MASH

Not run as a design, because the loop model with the measured block figures already rules both
out. At 25 uA the peaking with spread on is 3.10 dB at tt and 3.66 dB at ff on the release 0.2
filter, and 3.40 dB at ff on the filter of attempt 2, over the 3 dB row. A MASH 1-1-1 moves the
edge through two differences. On the filter of attempt 2 it would give 59.7 ps at ff and 37.5 uA
against 64.6 ps for the MASH 1-1, but on the release 0.2 filter at 50 uA it is worse (107.9
against 94.4 ps), because more of its noise sits above 8 MHz. Its output spans -3 to +4, so M
would run from 6 to 13 about the mean of 9.975, outside the 8 to 15 that the MMD divides.

### Outcome

Neither attempt was kept. With spread on at 37.5 uA the loop misses loop_peaking and
phase_margin at ss with low passives, a crossing where Kvco is lowest (-0.391 GHz/V), and the
design review's finding on spread-on jitter asks for this row to be listed with its figure rather
than met by a weaker loop. A loop-model check of attempt 2's filter with spread on at 50 uA, on
the block figures of the crossings, gave 2.84 dB of peaking at ss with low passives and 51.9 deg
of margin at ff with high passives, less margin on binding rows than the filter that landed.

The landed filter keeps C1 and C2 and makes R1 1.1 times longer (7.15 k), with the pump
reference on ten units of the new R1 so that Icp holds; it was chosen for the peaking at ss with
low passives (runs/loop/filter-r1-crossings.md). On it, with spread on at the default 50 uA, the
model bench gave rj_spread_ps of 89.1, 73.0 and 102.4 ps at tt, ss and ff (model estimate; runs
r1_model_tt, _ss and _ff on the tree of commit be63454, schematic block figures). The row stays
open, listed with that figure.

## Area

With the logic counted, the row needs about 0.02 mm2 less than the 0.0700 mm2 of release 0.2,
or 0.0709 mm2 with the second C2 unit of attempt 2. The largest parts are C1 (0.0252 mm2 of MIM
in 23 units), the logic's cells (0.0176 mm2), the 25.6 pF MOS capacitor that filters vbp_fix in
vco_replica (0.0064 mm2) and beta_bias's two MIM capacitors (0.0015 mm2). Each attempt below was
worked with the loop model from the measured block figures, and none was run as a design,
because none reaches the row.

### Attempt 1: C1 of 20 units

Three fewer units save 0.0033 mm2 and move the zero up, which shortens the settling tail. With
spread on at 37.5 uA they cost too much margin: the peaking with spread on at ff reaches 3.22 dB
on the release 0.2 filter and 3.04 dB (49.7 deg) on that of attempt 2. With spread on at 50 uA
on the release 0.2 filter the rows would hold (2.72 dB at ff), but the spread-on jitter would
return to about 95 ps at ff. The figure would be 0.0667 mm2 at best. Verdict: not kept.

### Attempt 2: the vbp_fix filter capacitor

Xcfilt (w 10, l 10, 32 units) sets the 0.13 MHz low-pass on vbp_fix that the random_jitter row
relies on (runs/vco/noise-attempts.md). Half of it would save 0.0032 mm2 and raise the bias
noise near the loop bandwidth, where rj_ps is already 11.8 ps at ss. The row would still miss by
0.017 mm2. Not run, because vco_replica belongs to the VCO's own work.

### Attempt 3: a smaller filter impedance scale

Dividing C1 and C2 by k while R1 is multiplied by k and Icp divided by k keeps the loop's
poles, zero and bandwidth. To reach 0.05 mm2 the filter's MIM would have to fall from 0.027 to
about 0.006 mm2, so k would be about 4.5: Icp near 11 uA, under the pump's lowest setting of
25 uA, and R1 near 33 kOhm, whose noise into vctl rises by k in power. That is a new pump, not a
change within this release. Placing the MIM over other circuits is a layout question for
release 0.3, and the estimate counts footprints side by side.

Verdict: the row stays unmet. Its best figure is 0.0700 mm2 on the release 0.2 circuits; the
filter of attempt 2 that would have added 0.0009 mm2 was not kept. The release's CI run, with the MMD's two
retiming flip-flops, prints 0.0703 mm2 (0.0527 of devices and 0.0176 of the logic).
