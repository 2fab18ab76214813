# R1 of 7.15 k for the crossing with low passives

The model bench at the crossing of ss, 1.71 V, 125 C with low res and cap (run
x_model_ss_low_passives on commit 894ba0c, schematic block figures) gave 3.047 dB of peaking and
52.2 deg of margin at 50 uA, over the loop_peaking row. There Kvco is lowest (-0.391 GHz/V in
band 31), and the low R1 and C1 put the zero highest, so the crossover sits closest to it. The
C1 of 47.6 pF that release 0.2 took for the settling tail at ss had moved it there; on the
68 pF filter the same crossing gave 2.36 dB (runs/model/crossings.md).

## Choice

The loop model was swept offline over R1, C1, C2 and the pump current with the block figures
of the three corners and the four crossings from those runs, holding peaking, margin, bandwidth
and the model's tail over the last 20 of 72 cycles after a 1.425 ns step at ss and ss_cold:

| change | worst peaking (dB) | least margin (deg) | bandwidth (MHz) | tail at ss (ps) |
|---|---|---|---|---|
| none | 3.05 | 52.2 | 1.70 to 3.18 | 45.2 |
| Icp x 1.1 | 2.88 | 53.5 | 1.84 to 3.56 | 38.0 |
| C1 x 1.1 | 2.85 | 53.9 | 1.66 to 3.18 | 54.6 |
| R1 x 1.1 | 2.69 | 55.1 | 1.80 to 3.57 | 46.1 |
| R1 x 1.1, C1 x 1.04 | 2.61 | 55.8 | 1.78 to 3.57 | 49.4 |

R1 alone was taken: it lifts the crossover and lowers the zero together, and leaves the tail at
ss nearly as it was. circuits/loop_filter.spice has R1 at l = 29.7 um (7.15 k at 27 C), and the
pump reference in beta_bias runs vref over ten units of the new R1, the same 297 um of resistor
as the eleven units before, so Icp holds and Icp x R1 becomes vref x 5/10.

## Runs on the changed filter

Schematic, on the tree of commit be63454, one run a corner side by side with other work:

| corner | lock_err_ps | offset_ps | drift_ps_per_cycle | agree_pct | power_mw | cpu_s |
|---|---|---|---|---|---|---|
| tt | 33.9 | -23.2 | 0.655 | 3.49 | 6.245 | 1007.9 |
| ss | 66.7 | -46.1 | 1.772 | 5.24 | 5.102 | 959.7 |
| ff | 12.7 | -11.6 | -0.027 | 3.80 | 7.495 | 1075.2 |

lock_start_error was 1420.7, 1428.6 and 1439.6 ps. Against the CI run of release 0.2 (26.7,
74.1 and 12.5 ps), ss improved and tt moved up by 7 ps, all within 100 ps. The model bench gave
2.57, 2.24 and 2.80 MHz, 1.76, 1.52 and 2.13 dB and 61.2, 63.0 and 58.3 deg at tt, ss and ff,
and 2.70 dB with 55.0 deg at ss with low passives (runs/crossings/model.md).
