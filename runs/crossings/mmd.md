# mmd bench at the crossings

The mmd bench was run once at each of the four crossings of runs/crossings/ilfd.md on commit
ca529fa (the MMD with its run gate armed and retimed), on the schematic, through a development
configuration under build/dev/ that is not committed. It holds the mmd bench of
signoff/hazel.toml and the rows on mmd figures from signoff/hazel.limits.toml and
signoff/hazel.toml, for example
`signoff sim build/dev/crossings.toml mmd --corner ss_cold --samples 0 -j 1 --out build/signoff/arm2.mmd.ss_cold`.

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| fmax_ghz (mmd_fmax, at least 0.8) | 1.24 | 1.68, bound | 1.24 | 1.68, bound |
| fmax_fail_ghz | 1.46 | | 1.46 | |
| duty_pct (mmd_input_duty, own, 45 to 55) | 51.90 | 49.64 | 50.31 | 50.09 |
| converter_ua | 98.6 | 123.9 | 120.1 | 121.7 |
| divider_ua | 58.6 | 64.6 | 61.8 | 67.3 |
| cpu_s | 351.0 | 189.6 | 323.8 | 200.2 |

The ff_high_passives column is from commit 55a2f52, where the bench drops two div edges after
the release of run instead of one (build/signoff/arm3.mmd.ff_high_passives). On commit ca529fa
the bench stopped there with "a held modulus fails at 1.680 GHz", because the cells' second
period from their operating-point state was counted (runs/mmd/run-gate-arming.md). The counting
run was later made one period longer for the second dropped edge (commit f7e1df9). On that
commit ff_high_passives gave the same figures (cpu_s 199.5, build/signoff/arm4.mmd.ff_high_passives),
and the other three crossings were not run again.

Both rows are met at the four crossings. Where the search does not reach its top, the edge lies
in the same step as at ss (1.24 to 1.46 GHz). At ss_cold the bench on commit 4eaf0eb, before
the retiming flops, gave fmax_ghz 1.24 and duty_pct 52.01 (build/signoff/arm1.mmd.ss_cold). The
two retiming flops add about 7 uA to divider_ua, which is measured at 0.40 GHz with the input
running through them.
