# pump bench at the crossings

The pump bench (reference, Icp by setting over the control range, filter leakage, the pump's
ripple on vctl and the reference spur through the VCO's measured gain) was run once at each of
the four crossings of runs/crossings/ilfd.md on commit 2ef781f (the VCO bank of commit c50b593 and
R1 of 7.15 k with the pump reference on ten of its units), on the schematic, for example
`signoff sim build/dev/crossings.toml pump --corner ss_cold --samples 0 -j 1`.

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| mismatch_pct (pump_mismatch, at most 5) | 0.214 | 0.488 | 0.206 | 0.275 |
| filter_leak_pa (filter_leakage, at most 1000) | 12.33 | 12.19 | 12.33 | 12.37 |
| spur_dbc (ref_spur, at most -35) | -76.49 | -69.71 | -70.25 | -78.70 |
| offset_ps | -9.47 | 6.86 | 8.34 | -3.85 |
| vref_v | 0.6847 | 0.7034 | 0.7013 | 0.6961 |
| iref_ua | 8.641 | 10.80 | 10.92 | 8.717 |
| Kvco at the lock point (GHz/V), band | -0.5217, 7 | -0.6264, 31 | -0.3774, 31 | -0.7972, 9 |
| cpu_s | 70.5 | 67.3 | 66.3 | 66.1 |

Every row of the bench holds at every crossing. The reference current follows 1/R of the
res_high_po corner (8.6 uA with high passives, 10.9 uA with low ones), which is what keeps
Icp x R1 within a few percent. The same runs on commit 894ba0c, before the filter change, gave
the same mismatch and leakage within 0.01 and spurs within 0.5 dB.
