# Loop model at the corners and crossings

These runs were on the VCO before its noise pass and the filter before R1 was lengthened;
runs/crossings/model.md has the release 0.2 circuits at the same points.

The model bench of commit 4549dcf, with the pump reference from vref over R1's unit, was run at
tt, ss and ff through signoff/hazel.toml and at four crossings that the signoff corners do not
reach through a development configuration that is not committed. That configuration lists the
same cells, schematics, bench and spice init as signoff/hazel.toml, with these corners:

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_low_passives | ss | 1.71 | 125 | low |
| ff_high_passives | ff | 1.89 | -40 | high |

Each run was made alone on the shared eight-core machine with other work running:

    signoff sim signoff/hazel.toml model --corner tt --samples 0
    signoff sim build/dev/model.toml model --corner ss_cold --samples 0

Block figures are from the schematic at each point. Loop figures are from the Python model with
those block figures, not from a closed transistor loop.

## Default pump setting (50 uA, the only setting a mode uses)

| figure | tt | ss | ff | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| band code | 9 | 3 | 23 | 3 | 23 | 22 | 5 |
| Kvco (GHz/V) | -0.5845 | -0.5192 | -0.6359 | -0.5299 | -0.6412 | -0.3713 | -0.8237 |
| Icp up / down (uA) | 48.543 / 48.511 | 40.464 / 40.444 | 58.535 / 58.475 | 43.107 / 43.087 | 53.850 / 53.887 | 54.517 / 54.499 | 43.528 / 43.461 |
| R1 (kOhm) | 6.4962 | 7.7713 | 5.4315 | 7.1335 | 5.9165 | 5.8252 | 7.2453 |
| Icp x R1 (mV) | 315.2 | 314.4 | 317.8 | 307.4 | 318.7 | 317.5 | 315.1 |
| bw_mhz (1 to 4) | 2.1837 | 1.8934 | 2.4666 | 1.8954 | 2.4748 | 1.4793 | 3.2497 |
| peaking_db (at most 3) | 1.4741 | 1.2788 | 1.7460 | 1.3674 | 1.6228 | 2.3612 | 0.9823 |
| pm_deg (at least 50) | 65.24 | 66.89 | 62.84 | 66.42 | 63.73 | 58.98 | 64.91 |
| spread_pct (0.45 to 0.55) | 0.5066 | 0.5067 | 0.5067 | 0.5067 | 0.5066 | 0.5073 | 0.5064 |
| profile_err_pct (at most 0.05) | 0.0187 | 0.0173 | 0.0198 | 0.0175 | 0.0195 | 0.0175 | 0.0190 |
| start_us (at most 30, stretch) | 21.78 | 21.78 | 21.78 | 21.78 | 21.78 | 21.78 | 21.78 |
| area_mm2 (at most 0.05, stretch) | 0.0518 | 0.0518 | 0.0518 | 0.0518 | 0.0518 | 0.0518 | 0.0518 |
| cpu_s | 65.1 | 76.4 | 87.1 | 81.5 | 76.6 | 87.7 | 73.1 |

C1 and C2 are 68.22 and 1.716 pF at tt, 76.52 and 1.925 pF with high passives and 60.36 and
1.519 pF with low ones. Every locked row holds at the three corners and the four crossings at
this setting. The cold start of the stretch row is the real-number model in Icarus with each
point's band ends, Kvco, pump current and filter, and took 16 to 22 of the CPU seconds above.
Its divider figures (free rate, trim code, MMD fmax) are the logic bench's table for the
corner, and a crossing takes the row of its process, since the model bench does not run the
divider.

Icp x R1 now lies within 307 to 319 mV everywhere, where the PTAT reference gave 265 to
423 mV. Icp x Kvco runs from 20.2 uA GHz/V (ss_low_passives) to 37.2 (ff), 0.81 to 1.49 of the
plan's 50 uA at 0.5 GHz/V. The bandwidth still spans 1.48 to 3.25 MHz, because Kvco alone moves
by 2.2 times between ss_low_passives and ff_high_passives. With the PTAT reference the same four
crossings gave 1.63 to 3.36 MHz: the hot crossings had more pump current, which partly offset
the low Kvco of ss_low_passives. The lowest margin and highest peaking are now at
ss_low_passives (58.98 deg, 2.36 dB, against 62.02 deg and 1.96 dB before).

## Other pump settings

| setting | tt | ss | ff | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|
| 25 uA bw (MHz) | 1.1438 | 0.9725 | 1.3252 | 0.9875 | 1.3089 | 0.8707 | 1.5019 |
| 25 uA peaking (dB) | 2.35 | 2.06 | 2.74 | 2.20 | 2.56 | 3.64 | 1.58 |
| 25 uA PM (deg) | 59.53 | 62.49 | 55.65 | 61.20 | 57.33 | 48.15 | 65.75 |
| 37.5 uA bw (MHz) | 1.6376 | 1.4087 | 1.8699 | 1.4190 | 1.8626 | 1.1718 | 2.3040 |
| 37.5 uA peaking (dB) | 1.79 | 1.56 | 2.11 | 1.67 | 1.97 | 2.84 | 1.19 |
| 37.5 uA PM (deg) | 63.84 | 66.07 | 60.73 | 65.23 | 62.01 | 54.90 | 66.43 |
| 62.5 uA bw (MHz) | 2.7944 | 2.4349 | 3.1313 | 2.4254 | 3.1613 | 1.8009 | 4.3174 |
| 62.5 uA peaking (dB) | 1.27 | 1.10 | 1.51 | 1.17 | 1.40 | 2.04 | 0.85 |
| 62.5 uA PM (deg) | 65.21 | 66.43 | 63.38 | 66.26 | 63.94 | 61.45 | 62.51 |

The 37.5 uA setting meets the loop limits everywhere. The other two do not:

- 25 uA is under 1 MHz at ss (0.9725), ss_cold (0.9875) and ss_low_passives (0.8707), where it
  also has 3.64 dB of peaking and 48.15 deg of margin.
- 62.5 uA is over 4 MHz at ff_high_passives (4.3174).

No 2.5:1 set of pump currents can hold 1 to 4 MHz over a 2.2:1 spread of Kvco, so these two
settings need a smaller Kvco spread or a pump setting chosen by band. The rows take the default
setting, which is the only one a mode uses.
