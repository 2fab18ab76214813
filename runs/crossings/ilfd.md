# ilfd bench at the crossings

The ilfd bench was run once at four crossings that the signoff corners do not reach, through a
development configuration under build/dev/ that is not committed. It lists the same cells,
schematics, bench and spice init as signoff/hazel.toml, the four corners below, and the ilfd
rows of signoff/hazel.toml and signoff/hazel.limits.toml without their temperature ends, so each
crossing is judged at its own temperature.

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_low_passives | ss | 1.71 | 125 | low |
| ff_high_passives | ff | 1.89 | -40 | high |

Each was run alone, for example
`signoff sim build/dev/ilfd.toml ilfd --corner ss_low_passives --samples 0 -j 1`. ss_cold is the
same case as the ss corner's run at -40 C and gave the same figures.

## Figures at commit 1c14802

All from the schematic. The lock and boost ranges reached both ends of the searched span (0.45 to
1.60 GHz) at every crossing, and the supply case divided at 0.90 and 1.10 GHz with vdda 5% under
and over.

| figure | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| trim_code | 4 | 8 | 0 | 11 |
| free_ghz (0.42 to 0.51) | 0.4935 | 0.4894 | 0.4931 | 0.4649 |
| drift_high_ghz, drift code | 1.5375, 4 | 1.60 bound, 8 | 1.60 bound, 0 | 1.60 bound, 12 |
| steer_min_pct to steer_max_pct (10 to 90) | 75.7 to 77.5 | 18.1 to 18.2 | 31.4 to 31.6 | 51.3 to 52.2 |
| core_ua | 247.5 | 259.1 | 150.9 | 426.9 |
| bias_ua | 44.6 | 61.9 | 48.8 | 66.4 |
| cpu_s | 32.3 | 23.6 | 28.7 | 29.9 |

Every ilfd row holds at the four crossings.

## Misses on the way

Two crossings missed ilfd_free_rate with the first linear trims of the repaired bias, and were
mended by the trim multiplier (failure note "ilfd_bias: trim range short at the passive
crossings"):

| commit | crossing | trim_code | free_ghz |
|---|---|---|---|
| 0dd7884 | ff_high_passives | 15 | 0.3577 |
| 73b1fc8 | ss_low_passives | 0 | 0.6188 |

With the circuits of 31ff681 and the bench of 73b1fc8, ss_low_passives trimmed to code 0 and its
lock edge lay inside the span (1.475 GHz on the converter output). The whole-MMD confirmation
then failed at every point, because the whole-MMD deck's operating point fell back to a 20 ns
transient run that left beta_bias off (failure note "ilfd bench: whole-MMD runs started with
beta_bias off"). In a scratch run of the same case with a 2 us fallback, as the bench now has, the
whole MMD divided at 1.0 and 1.4 GHz, at 133 CPU-seconds for the two runs. At 1c14802 code 0
carries more current and the lock range reached the span ends, so no whole-MMD run was needed.
