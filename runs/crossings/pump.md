# pump bench at the crossings

The pump bench (reference, Icp by setting over the control range, filter leakage, the pump's
ripple on vctl and the reference spur through the VCO's measured gain) was run once at each of
the four crossings of runs/crossings/trim_top.md on commit cb943ee, on the schematic, through
`make -j 4 -k crossings` (command in runs/crossings/run-time.md), for example
`signoff sim benches/crossings.toml pump --corner ss_cold --samples 0 -j 1 --out build/crossings/pump/ss_cold`.
The detector's monitor outputs carry the logic's input load, and C1 and C2 are read from the
crossing's netlist (runs/pump/monitor-release-0.3.md).

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| spur_dbc (ref_spur, at most -35) | -76.63 | -69.70 | -70.32 | -78.72 |
| mismatch_pct (pump_mismatch, own, at most 5) | 0.214 | 0.488 | 0.206 | 0.275 |
| filter_leak_pa (filter_leakage, own, at most 1000) | 12.33 | 12.19 | 12.33 | 12.37 |
| offset_ps | -15.82 | 5.15 | 4.69 | -5.26 |
| ripple_uv, ripple_pp_uv | 28.0, 1620 | 52.5, 3027 | 81.2, 2918 | 14.7, 1309 |
| c1_pf, c2_pf | 53.328, 1.9173 | 42.067, 1.5127 | 42.067, 1.5127 | 53.328, 1.9173 |
| vref_v (cold, hot) | 0.6847 (0.6847, 0.6929) | 0.7034 (0.6954, 0.7034) | 0.7013 (0.6919, 0.7013) | 0.6961 (0.6961, 0.7019) |
| iref_ua (cold, hot) | 8.641 (8.641, 8.106) | 10.80 (11.535, 10.80) | 10.921 (11.63, 10.921) | 8.717 (8.717, 8.122) |
| band_code, Kvco at the lock point (GHz/V) | 6, -0.5260 | 31, -0.6231 | 31, -0.3753 | 9, -0.7863 |
| cpu_s (of which the VCO) | 69.5 (43.2) | 63.8 (38.9) | 68.3 (43.1) | 66.6 (38.7) |

Every row of the bench is met at every crossing. On commit 2ef781f (release 0.2, no monitors, C1
from a constant) the same crossings gave spurs of -76.49, -69.71, -70.25 and -78.70 dBc, and the
same mismatch and leakage to the last digit. The balance offset at ss_cold moved from -9.47 to
-15.82 ps with the monitor load and the netlist's C1. That is the largest offset of the corners
and crossings, and the spur there is still -76.6 dBc. The reference current follows 1/R of
res_high_po (8.6 uA with high passives, 10.9 uA with low), which keeps Icp x R1 within a few
percent.
