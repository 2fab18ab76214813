# vco bench at the crossings

The vco bench was run once at each of the four crossings of runs/crossings/ilfd.md on commit
c50b593 (the band bank of runs/vco/crossings-attempts.md, attempt 2), on the schematic, through a
development configuration under build/dev/ that is not committed. It holds the vco bench of
signoff/hazel.toml and every row on a vco figure from signoff/hazel.limits.toml and
signoff/hazel.toml, for example
`signoff sim build/dev/crossings.toml vco --corner ss_cold --samples 0 -j 1 --out build/signoff/a4_ss_cold`.

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| cover_low_ghz (at most 0.9) | 0.5031 | 0.7916 | 0.8868 | 0.4775 |
| cover_high_ghz (at least 1.1) | 1.4268 | 1.9626 | 1.8370 | 1.6865 |
| overlap_pct (at least 25) | 577.7 | 944.6 | 621.2 | 1444.1 |
| step_pct (own, at most 4) | 3.86 | 3.85 | 3.22 | 3.59 |
| kvco_ghz_per_v (own, -0.75 to -0.35) | -0.5171 | -0.6314 | -0.3913 | -0.7976, missed |
| loaded_low_ghz, loaded_high_ghz (own) | 0.4605, 1.1582 | 0.7032, 1.5933 | 0.7821, 1.4880 | 0.4477, 1.3789 |
| band_code at 1.0 GHz | 7 | 31 | 31 | 9 |
| lock_vctl_v | 0.8824 | 0.9015 | 0.9392 | 0.9640 |

One own row is missed. At ff with high passives the control gain is 6% over its range, because the
fixed part of the load current follows the resistor corner and the control device does not
(doc/failures/vco-gain-passives.md). It stands in signoff/pending under crossings.

The band step is now met everywhere. On commit e788404 (the VCO of the noise pass) it was 4.94% at
ss_cold, where the ties of the switched-off plates weigh less than at 125 C and bit 0 had twice
the ties of bit 1 (doc/failures/vco-band-step-cold.md). In that run the step was 3.84, 2.88 and
3.91% at the other three crossings and the band at ss_cold was 6. The cover ends, loaded ends and
gains were within 2% of those above. The overlap moves with the smallest step and is far above
its row either way.

At ff 125 C and at ss with low passives 1.0 GHz lies in band 31, the slowest band, with cover_low
0.8868 GHz at ss with low passives, so there the bank has no slower band to spare.
