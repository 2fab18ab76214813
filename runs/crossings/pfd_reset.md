# pfd_reset bench at the crossings

The pfd_reset deck (detector, pump, filter and bias, the detector held in reset with the divider
stopped for ten reference cycles) is the shortest bench holding the detector, pump and filter.
It was run once at each of the four crossings of runs/crossings/ilfd.md on commit 047c555, on
the schematic, through a development configuration under build/dev/ that is not committed, for
example `signoff sim build/dev/crossings.toml pfd_reset --corner ss_cold --samples 0 -j 1`.
The pump's reference was already vref over a res_high_po (runs/pump/reference.md).

| crossing | held_mv (at most 5) | open_mv | elapsed s |
|---|---|---|---|
| ss_cold | 0 | 469.0 | 13.6 |
| ff_hot_low | 0.0002 | 566.6 | 13.8 |
| ss_low_passives | 0.0001 | 570.4 | 15.4 |
| ff_high_passives | 0 | 477.6 | 12.1 |

open_mv is the same deck's vctl movement with the reset released, which shows that the held
figure is not a stopped pump. The row pfd_reset_hold holds at every crossing.

## Rerun on the changed pump reference

The deck was run again at the four crossings on commit 2ef781f, where R1 is 7.15 k and the pump
reference sits on ten of its units. held_mv was 0, 0.0002, 0.0002 and 0 mV at ss_cold,
ff_hot_low, ss_low_passives and ff_high_passives, with open_mv of 529.1, 649.7, 653.3 and
539.0 mV. The row holds at every crossing.

## Through make crossings

The crossings now run from the committed configuration benches/crossings.toml, which takes every
bench, row and locked limit from signoff/hazel.toml and adds the four crossings as corners. On
commit 23fff07, `make crossings -j 1 CROSSING_BENCHES=pfd_reset CROSSINGS=ss_cold` ran the deck
once into build/crossings/pfd_reset/ss_cold and gave held_mv = 0 and open_mv = 529.12, as the
rerun above, in 9.8 CPU-seconds (the deck's elapsed time, read by benches/cpu_time.py). The other
benches and crossings of the target were not run here.
