# ilfd bench at the corners

Schematic runs of benches/ilfd.py through `signoff sim`, one condition at a time, with the
divider chain (ilfd_bias, ilfd_core, scl_to_cmos, mmd) powered by beta_bias and driven through
2.4 kOhm by a sine of 1.20 to 1.64 V a side. Each condition was run as its own corner of a
development configuration, for example

    signoff sim build/dev/ilfd.toml ilfd --corner ss_cold --samples 0

where ss_cold is the ss process at 1.71 V, -40 C, with high resistors and capacitors.

| condition | trim | free GHz | lock GHz | boost GHz | drift GHz (trim at 27 C) | core uA | bias uA | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 8 | 0.487 | 0.45 to 1.60 | 0.45 to 1.60 | 0.45 to 1.60 (trim 8) | 229 | 44 | 173 |
| tt, -40 C | 8 | 0.492 | 0.45 to 1.60 | 0.45 to 1.60 | 0.45 to 1.60 (trim 8) | 272 | 42 | 206 |
| tt, 125 C | 7 | 0.484 | 0.45 to 1.60 | 0.45 to 1.60 | 0.45 to 1.60 (trim 8) | 183 | 48 | 186 |
| ss, 125 C | 6 | 0.485 | 0.45 to 1.60 | 0.45 to 1.60 | 0.45 to 1.216 (trim 3) | 167 | 42 | 264 |
| ss, -40 C | 5 | 0.485 | 0.45 to 1.60 | 0.45 to 1.60 | 0.45 to 1.216 (trim 3) | 210 | 34 | 241 |
| ff, -40 C | 11 | 0.496 | 0.45 to 1.60 | 0.45 to 1.60 | 0.45 to 1.60 (trim 10) | 306 | 49 | 247 |
| ff, 125 C | 7 | 0.469 | 0.45 to 1.60 | 0.45 to 1.60 | 0.45 to 1.60 (trim 10) | 205 | 56 | 193 |

The sweeps run from 1.0 GHz out to 0.45 and 1.60 GHz. Every lock and boost range above reached
both ends of that span, so the divider's own edges lie further out and were not measured. The
one edge found inside the span is the drift case at ss: with the code picked at 27 C (3), the
divider at 125 C stops dividing above 1.216 GHz.

Currents are the supply currents of ilfd_core and ilfd_bias while divided at 1.0 GHz with the
picked code. At tt the two draw 0.273 mA, 0.49 mW.

## Mismatch

`signoff sim build/dev/ilfd.toml ilfd --corner tt --samples 2 -j 1` (the tool takes no single
sample) ran two fixed-seed samples at tt:

| sample | trim | free GHz | lock GHz | drift GHz (trim at 27 C) | core uA |
|---|---|---|---|---|---|
| 1 | 9 | 0.498 | 0.45 to 1.60 | 0.45 to 1.60 | 284 |
| 2 | 3 | 0.468 | 0.45 to 1.60 | 0.45 to 1.178 | 169 |

In scratch runs of beta_bias, ilfd_bias and ilfd_core alone over five seeds, the free-running
rate at code 8 ranged from 0.28 to 0.59 GHz. The 2-unit trim step is sized to take that out
together with the process and temperature spread. The five-sample row was not run on this
version.
