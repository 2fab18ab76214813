# supply_jitter at the slow crossings

On main at 894ba0c the supply bench misses its 20 ps at two crossings, both on the schematic:
28.37 ps at ss_cold (ss, 1.71 V, -40 C, res/cap high) and 20.72 ps at ss_low_passives (ss,
1.71 V, 125 C, res/cap low). The crossings are those of runs/crossings/ilfd.md, run through the
development configuration build/dev/crossings.toml.

## Where the TIE comes from

We split vdda in a scratch copy of the supply bench under build/ (not committed). diff_to_cmos got
its own vdda source, and the 10 mV, 20 MHz ripple was put on one group at a time:

- ring: everything else on vdda (beta_bias, vco_replica, the three vco_cell stages, the filter, the
  pump and the ILFD);
- converter: the vdda of diff_to_cmos;
- buffer: vddd, which feeds clkbuf_16 alone.

The deck, lock search, steps and window are the bench's own. Rising edges were taken at three
taps: the zero crossing of vco_p - vco_n, clk_int and clk_out. Each edge list was fitted with a
line, then with a 20 MHz sine and cosine and a quadratic term for drift. In the tables "delay" is
the sine part, which moves the edges early while the supply is high, as a shorter delay does.
"Rate" is the cosine part, which is what a rate error in phase with the supply integrates to. All
amplitudes are in ps of TIE.

ss_cold, band 7, vctl 0.856 V:

| ripple on | tap | p-p | delay | rate |
|---|---|---|---|---|
| all | clk_out | 28.37 | -11.43 | 6.28 |
| ring | ring | 16.81 | -5.13 | 5.88 |
| ring | clk_out | 18.72 | -6.05 | 6.24 |
| converter | clk_int | 4.31 | -1.40 | -0.27 |
| converter | clk_out | 6.49 | -2.61 | -0.22 |
| buffer | clk_out | 5.99 | -2.38 | -0.24 |

ss_low_passives, band 31, vctl 0.940 V:

| ripple on | tap | p-p | delay | rate |
|---|---|---|---|---|
| all | clk_out | 20.72 | -8.21 | 5.03 |
| ring | ring | 14.39 | -4.73 | 4.84 |
| ring | clk_out | 14.01 | -4.35 | 5.01 |
| converter | clk_int | 3.18 | -1.22 | -0.22 |
| converter | clk_out | 5.73 | -2.40 | -0.17 |
| buffer | clk_out | 2.91 | -1.11 | -0.20 |

With the ring quiet its tap still shows 4.0 ps p-p at ss_cold and 2.5 ps at ss_low_passives. This
is drift, not ripple: the bias nodes are still settling from the operating point when the window
opens (vcasc moves 5.9 mV/us at ss_cold).

The ring carries about 60% of the 20 MHz amplitude at both crossings, and its share has two parts
of about equal size.

- The rate part is 5.9 ps at ss_cold and 4.8 ps at ss_low_passives, about 74 and 61 MHz/V. It is
  the cells' own. At ss_cold the tail node averages 0.31 V while the ring runs, which leaves the
  tail device 0.14 V (Vdsat 0.10 V) and the cascode 0.17 V (Vdsat 0.13 V). A dc sweep of that stack
  gives about 9 uS of output conductance, worth about 30 MHz/V. The control follower passes 96.7%
  of the ripple to the loads' gates, worth about 20 MHz/V. The rest was not taken apart.
- The delay part (-5.1 and -4.7 ps) comes through vbn. vbn carries 58 uV of ripple, 90 degrees
  ahead of the supply, and the tails' gm/I of 14 /V makes that a 0.08% current change. The
  replica's tail sees the same rate error as the ring, so rep falls 0.16 mV behind vdda in phase.
  The swing amplifier integrates that on about 10 pF of gates on vbn. By a hand estimate its loop
  crosses unity near 27 MHz, so the correction lands a quarter cycle late and turns part of a rate error into a delay
  error. With vbn held by an ideal 1 nF (a diagnostic only) the ring's delay part fell to -1.2 ps
  at ss_cold and its rate part stayed at 6.0 ps.

vbp_fix follows vdda to 13 uV and vcasc stays within 0.3 mV of vss. Neither matters at these
crossings.

The converter adds 1.2 to 1.4 ps at clk_int. It adds another 1.2 ps at clk_out because the first
stage of clkbuf_16 pulls down through an NMOS whose gate is clk_int's high level, which is vdda.
clkbuf_16 on vddd adds 2.4 ps at ss_cold and 1.1 ps at ss_low_passives. At ss_cold it takes 218 ps
from clk_int to clk_out, and most of that time is spent in its high-threshold PMOS stages.

## Output buffer candidates

Five kit cells each drove 150 fF from their own diff_to_cmos on the same ring at ss_cold, with
ripple on vddd alone and then on the converter's vdda alone. The table gives the 20 MHz amplitude
at clk_out.

| cell | ripple on vddd | ripple on converter |
|---|---|---|
| clkbuf_16 | 2.26 | 2.63 |
| clkbuf_8 | 4.64 | 2.50 |
| buf_16 | 2.35 | 2.38 |
| clkinv_16 | 1.89 | 1.50 |
| inv_16 | 2.81 | 1.47 |

clkinv_16 has the smallest share on both supplies. It is one stage, and its rising output edge
follows clk_int's falling edge, whose low level is vss, so the converter's vdda no longer sets
the drive of the buffer's input device.

## Attempts

### Attempt 1: 40 pF on vbn, clkinv_16

Twelve 20 x 20 um nfet_01v8_lvt gate capacitors on vbn in vco_replica, which by a hand estimate
takes the swing loop's unity crossing down by about five, and clkinv_16 as the output buffer. Scratch copy,
schematic, on 894ba0c.

| crossing | tie_pp_ps | ring tap p-p | ring delay | ring rate |
|---|---|---|---|---|
| ss_cold | 23.34 | 17.84 | -1.74 | 7.37 |
| ss_low_passives | 21.08 | 17.86 | -2.12 | 7.03 |

The delay part left the ring, but the rate part grew by 1.5 to 2.2 ps, because the swing loop no
longer corrects any of it at 20 MHz. The slower loop also leaves vbn to drift after the start, so
the quadratic term doubled at ss_low_passives. ss_low_passives got worse, so this was dropped.

### Attempt 2: clkinv_16 as the output buffer

clkinv_16 in place of clkbuf_16 in the supply and vco benches and in hazel_pll, the rest as on
main. Supply bench on the worktree (schematic, uncommitted), through signoff/hazel.toml at tt and
ss and build/dev/crossings.toml at the crossings:

| corner | tie_pp_ps | duty_pct |
|---|---|---|
| tt | 9.72 | 51.81 |
| ss | 12.47 | 53.89 |
| ss_cold | 24.57 | 51.91 |
| ss_low_passives | 19.19 | 55.22 |

The TIE fell at every corner run, and ss_low_passives now meets 20 ps. The duty rose by 2 to 5
points, though, because clkinv_16 pulls down through 6.7 um of NMOS against 24 um of PMOS, and
ss_low_passives went past 55%. Dropped for the duty.

To re-centre the duty, five variants of diff_to_cmos's last inverter each drove their own
clkinv_16 from the same ring in one scratch run. The table gives the duty without ripple.

| Xi2p / Xi2n (um) | ss_low_passives | ff_high_passives |
|---|---|---|
| 4 / 2 (main) | 55.45 | 50.73 |
| 6 / 2 | 51.29 | 47.67 |
| 8 / 2 | 48.89 | 45.87 |
| 6 / 1.5 | 48.32 | 46.27 |
| 8 / 1.5 | 45.87 | 44.44 |

6 / 2 centres the two ends near 49.5%. Its TIE was 0.1 to 0.2 ps above the 4 / 2 chain in the same
runs.

### Attempt 3: clkinv_16, and Xi2p at 6 um

Attempt 2 with Xi2p at 6 um. Supply bench on the schematic, run from the worktree as in attempt 2
with the circuits and benches of this change:

| corner | tie_pp_ps | duty_pct | main at 894ba0c |
|---|---|---|---|
| tt | 9.90 | 47.97 | 11.15 (CI) |
| ss | 12.74 | 49.24 | 14.93 (CI) |
| ff | 8.62 | 47.43 | 9.58 (CI) |
| ss_cold | 24.93 | 46.89 | 28.37 |
| ff_hot_low | 11.45 | 48.38 | 12.73 |
| ss_low_passives | 19.44 | 50.68 | 20.72 |
| ff_high_passives | 8.74 | 45.92 | 9.62 |

supply_jitter is met at ss and now at ss_low_passives, and supply_jitter_all at every corner
but ss_cold. duty_cycle holds everywhere, with its least margin at ff_high_passives (0.92
points). A scratch copy with Xi2p at 5 um gave 47.28% and 8.69 ps at ff_high_passives and
52.61% and 19.32 ps at ss_low_passives, which centres the duty better. It was not run at the
other corners or through the vco and model benches, so it is not in this change.

The vco bench at tt on the same files gave the same rows as the CI run of release 0.2:
Kvco -0.5898 GHz/V, step 2.93%, cover 0.6068 to 1.6871 GHz, loaded 0.5511 and 1.3701 GHz.

Kept. ss_cold stays missed at 24.93 ps. Its ring share alone is about 8.7 ps of 20 MHz amplitude at
clk_out, which is already 17 to 19 ps p-p, so no change to the converter or the buffer can bring
it under 20 ps.

## Changes in the cells

Two changes in vco_cell were tried in scratch copies of this change at ss_cold. Neither was kept,
and vco_cell is unchanged.

- In a dc sweep of one stage's stack at ss_cold (vbn 0.743 V, vcasc 0.819 V, tail node 0.25 to
  0.36 V) the output conductance is 8.4 uS with the cascode at ten fingers, 5.1 uS at twenty and
  4.4 uS at thirty. With twenty fingers in the ring, though, the supply bench gave 34.68 ps (band
  6, vctl 0.921 V). The ring's rate part grew from 5.8 to 9.0 ps, its delay part from -5.1 to
  -7.8 ps, and the drift term quadrupled, so the larger cascode's junction and kick-back on the
  tail node outweigh its output conductance.
- A 50 fF MIM capacitor from the control follower's output (shift) to vdda in each cell gave
  24.87 ps against 24.93 ps. The follower's lag is not what matters.

The ring's rate sensitivity at -40 C is still the open item. Its parts that were not taken apart
(about 24 of 74 MHz/V) and the tail node's operating point at ss_cold are where to look next.
