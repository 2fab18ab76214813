# Benches rerun after the enable and converter repair

The repair gave hazel_pll its five enables, scl_to_cmos an enable, and diff_to_cmos an enable
with a new tail (commit 132cfb9). The benches that instantiate the converters were run once
each to check that they still run and that their rows hold. Every figure is from the schematic.
The runs were made at commit 75ab607, whose circuits and benches other than trim_top are those
of 132cfb9.

    signoff sim signoff/hazel.toml ilfd --corner tt --samples 0
    signoff sim signoff/hazel.toml mmd --corner tt --samples 0
    signoff sim signoff/hazel.toml supply --corner ss --samples 0

| bench | corner | figures | before (release 0.2 CI) | cpu_s |
|---|---|---|---|---|
| ilfd | tt | trim_code 8, free_ghz 0.4872, lock and boost ranges below 0.45 to above 1.60 GHz | the same | 23.9 |
| ilfd | tt, -40 C | trim_code 8, free_ghz 0.4925, lock below 0.45 to above 1.60 GHz | | 25.3 |
| ilfd | tt, 125 C | trim_code 7, free_ghz 0.4845, lock below 0.45 to above 1.60 GHz | | 28.5 |
| mmd | tt | fmax_ghz 1.68 (bound), duty_pct 50.61, converter_ua 117.2 | 1.68 (bound), 50.39 | 123.2 |
| supply | ss | tie_pp_ps 12.38, duty_pct 51.16 | 11.86, 49.26 | 152.3 |

The ilfd bench ties scl_to_cmos's enable to its own en source and the mmd bench to vdda, so
these runs check the converter enabled. In the supply bench diff_to_cmos runs on its new tail,
which carries less current than before at ss (121 against 130 uA in the short transient of
doc/failures/diff_to_cmos-tail-triode.md). supply_jitter (at most 20 ps) and duty_cycle (45 to
55%) stay met there, with 0.52 ps more TIE and the duty cycle 1.9 points nearer 55%. The supply bench was not rerun at tt or ff, nor the vco, vco_drift,
pump and model benches at any corner.
