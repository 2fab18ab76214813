# vco bench at the crossings

The vco bench was run once at each of the four crossings of runs/crossings/ilfd.md on commit
e788404 (the VCO of the noise pass, ca7123d), on the schematic, through a development
configuration under build/dev/ that is not committed. It holds the vco bench of
signoff/hazel.toml and every row on a vco figure from signoff/hazel.limits.toml and
signoff/hazel.toml, for example
`signoff sim build/dev/crossings_vco.toml vco --corner ss_cold --samples 0 -j 1`.

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| cover_low_ghz (at most 0.9) | 0.4967 | 0.7914 | 0.8853 | 0.4739 |
| cover_high_ghz (at least 1.1) | 1.4312 | 1.9652 | 1.8451 | 1.6896 |
| overlap_pct (at least 25) | 428.4 | 954.6 | 708.6 | 1336.5 |
| step_pct (own, at most 4) | 4.94, missed | 3.84 | 2.88 | 3.91 |
| kvco_ghz_per_v (own, -0.75 to -0.35) | -0.5089 | -0.6294 | -0.3912 | -0.7941, missed |
| loaded_low_ghz, loaded_high_ghz (own) | 0.4552, 1.161 | 0.703, 1.5944 | 0.7809, 1.4922 | 0.4449, 1.3803 |
| band_code at 1.0 GHz | 6 | 31 | 31 | 9 |

Two own rows are missed. At ss and -40 C the binary band bits no longer keep every step under 4%,
and at ff with high passives the control gain is 6% over its range. At ff 125 C and at ss with
low passives 1.0 GHz lies in band 31, the slowest band, with cover_low 0.8853 GHz at ss with low
passives, so there the bank has no slower band to spare. These stand in signoff/pending under
crossings and are not mended in this release.
