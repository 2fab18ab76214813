# Loop model at the crossings

The model bench of commit 8dcb444 was run at four crossings that the signoff corners do not
reach, through a development configuration that is not committed. It lists the same cells,
schematics, bench and spice init as signoff/hazel.toml, with these corners:

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_low_passives | ss | 1.71 | 125 | low |
| ff_high_passives | ff | 1.89 | -40 | high |

Each was run alone, for example `signoff sim build/dev/model.toml model --corner ss_cold --samples 0`.

## Figures at the default pump setting (50 uA)

| figure | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| band code | 3 | 23 | 22 | 5 |
| Kvco (GHz/V) | -0.5300 | -0.6411 | -0.3713 | -0.8226 |
| Icp up (uA) | 37.212 | 71.039 | 72.684 | 37.814 |
| R1 (kOhm) | 7.1335 | 5.9165 | 5.8252 | 7.2453 |
| C1, C2 (pF) | 76.517, 1.9245 | 60.358, 1.5186 | 60.359, 1.5192 | 76.517, 1.9238 |
| bw_mhz (1 to 4) | 1.6287 | 3.3646 | 1.9120 | 2.7302 |
| peaking_db (at most 3) | 1.5137 | 1.3508 | 1.9551 | 1.0811 |
| pm_deg (at least 50) | 66.00 | 63.83 | 62.02 | 65.88 |
| spread_pct (0.45 to 0.55) | 0.5068 | 0.5063 | 0.5068 | 0.5065 |
| profile_err_pct (at most 0.05) | 0.0168 | 0.0199 | 0.0189 | 0.0187 |
| cpu_s | 232.0 | 208.3 | 202.6 | 235.0 |

Every row holds at the four crossings with the 50 uA setting.

## Other pump settings

Three settings that no mode uses miss a limit at a crossing:

- 25 uA at ss_cold: 0.8754 MHz, under the 1 MHz of loop_bandwidth_low.
- 25 uA at ss_low_passives: 3.0561 dB of peaking, over the 3 dB of loop_peaking.
- 62.5 uA at ff_hot_low: 4.4305 MHz, over the 4 MHz of loop_bandwidth_high.

The pump current at the 50 uA setting rises with temperature, from 37.2 uA at -40 C to 71.0 and
72.7 uA at 125 C, and Icp x R1 runs from 265 to 423 mV against 329 mV at tt. So Icp x R1 does not
hold over temperature. At the default setting the bandwidth still lies between 1.63 and 3.36 MHz
at these four crossings.
