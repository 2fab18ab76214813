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

## Whole loop at tt

The loop bench was run once at tt at commit c9b0854, whose circuits are those of 132cfb9, to
check that the top with its five enables tied high still locks. It drives every enable of
hazel_pll from its one en source.

    signoff sim signoff/hazel.toml loop --corner tt --samples 0

| figure | this run | release 0.2 CI |
|---|---|---|
| trim_code, band_code | 8, 9 | 8, 9 |
| vctl_lock_point_v | 0.9028 | 0.9004 |
| start_err_ps | 1421.5 | 1423.5 |
| lock_err_ps | 57.5 | 56.2 |
| offset_ps | -39.6 | -39.6 |
| agree_pct | 6.77 | 6.49 |
| power_mw | 3.986 | 4.026 |
| cpu_s | 952.9 | |

lock_typical, lock_all, lock_start_error, model_agreement and power are met at tt. The power is
0.04 mW lower, which matches the converter's smaller tail current. The run took 16 CPU-minutes
on a machine shared with other runs, against 28 to 33 in the release 0.2 CI record, and was not
timed again alone.
