# mmd bench at the crossings

The mmd bench was run once at each of the four crossings of runs/crossings/trim_top.md on commit
cb943ee, on the schematic, through `make -j 4 -k crossings` (command in runs/crossings/run-time.md), for example
`signoff sim benches/crossings.toml mmd --corner ss_cold --samples 0 -j 1 --out build/crossings/mmd/ss_cold`.
The four runs went side by side on the shared machine. The bench now drives scl_to_cmos from the
divide-by-2 under its bias, fed at twice the MMD's frequency between the VCO tap levels measured
at the crossing (runs/mmd/divider-input.md), so a counting run can fail in the divide-by-2 before
the MMD is judged.

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| tap_low_v, tap_high_v | 0.4160, 1.5408 | 0.9334, 1.5580 | 0.6382, 1.5322 | 0.8299, 1.7096 |
| counting runs (GHz at the MMD) | 1.68 fails, 0.80, 1.24, 1.46 fails | 1.68 fails, 0.80, 1.24 fails, 1.02 | 1.68 fails, 0.80, 1.24, 1.46 fails | 1.68 fails, 0.80, 1.24, 1.46 fails |
| fmax_ghz (mmd_fmax, at least 0.8) | 1.24 | 1.02 | 1.24 | 1.24 |
| fmax_fail_ghz, failing block | 1.46, MMD | 1.24, divide-by-2 | 1.46, MMD | 1.46, divide-by-2 |
| duty_pct (mmd_input_duty, own, 45 to 55) | 52.03 | 50.09 | 50.69 | 50.51 |
| converter_ua | 97.9 | 120.0 | 117.8 | 119.7 |
| divider_ua | 59.0 | 66.3 | 61.6 | 66.3 |
| cpu_s | 321.0 | 330.1 | 344.1 | 349.3 |

Both rows are met at the four crossings. The held-modulus run at the passing frequency divided at
each crossing (19 to 22 periods, none wrong).

With the ideal input of release 0.2 the MMD reached the top of the span (1.68 GHz) at ff_hot_low
and ff_high_passives. Driven through the divide-by-2 at its top code with boost, the search now
stops where the divide-by-2 stops dividing: between 2.04 and 2.48 GHz at its input at ff_hot_low,
and between 2.48 and 2.92 GHz at ff_high_passives. At the two ss crossings the MMD itself fails
at 1.46 GHz (wrong periods in the counting run), as it did with the ideal input. The chip drives
the MMD at about 0.5 GHz and never above about 0.80 GHz, so the lowest figure, 1.02 GHz at
ff_hot_low, still leaves 28% over the row. The same bench gave 1.02 GHz at the ss corner for the
same reason (runs/mmd/divider-input.md).
