# Run time of the pump and pfd_reset benches

Schematic runs through `signoff sim`, one ngspice process at a time, on the shared eight-core
machine while other work kept its load average between 3 and 9. CPU time grows with that load
(the same band-search deck took 15 to 30 s in different runs), so each table gives the load that
its runs saw, and none of them is an idle-machine figure.

    signoff sim signoff/hazel.toml pump --corner CORNER --samples 0 -j 1
    signoff sim signoff/hazel.toml pump --corner tt --samples 2 -j 1
    signoff sim signoff/hazel.toml pfd_reset --corner CORNER

"Before" is the bench at commit 3fa2ff9 (release 0.1 plus the CPU print) and "after" is commit
cdfe864. cpu_s is the bench's own print. The VCO share is the CPU time of the vco module's runs
for Kvco, which the bench now prints as vco_cpu_s, and the own share is the rest.

## pump

| run | load | cpu_s before | cpu_s after | VCO share after | own share after |
|---|---|---|---|---|---|
| tt | 8 before, 4 after | 431.2 | 140.7 | 109.7 | 31.0 |
| ss | 8 before, 6 after | 522.9 | 155.8 | 121.1 | 34.7 |
| ff | 8 before, 6 after | 564.0 | 173.3 | 133.6 | 39.7 |
| tt sample 1 | 4 after | not run | 131.1 | 97.4 | 33.7 |
| tt sample 2 | 3 after | not run | 116.3 | 87.2 | 29.1 |

By the times of the decks in the run folder, the tt run before spent 216 s in the six VCO decks,
152 s in nine search runs of four reference cycles at a fixed 25 ps step, 42 s in a ten-cycle
ripple run, 18 s in four mismatch decks and 5 s in the bias deck. After, it spent 110 s in the six
VCO decks, 5 s in the bias deck, 8 s in one deck of the four mismatch ramps, 9 s in one deck of
the two opening runs of the balance search and 8 s in one three-cycle run at the balance point.

The bench does not meet 1.5 CPU-minutes a run. Its own share is 30 to 40 s, and the VCO share is
three to four times that. The VCO share is five band-search decks of one point each and one Kvco
deck of two points, and in one timed deck about 4 s went to setting up the circuit and 3.6 s to
its operating point before the transient. The band search keeps the vco module's settling time
and run length, because shorter runs read band 9 at tt below 1.0 GHz (0.9996 GHz in a 7.3 ns
run, 1.0020 in 11.3 ns and 1.0028 in 17.7 ns) and would move the search to band 8. Only its step
was sized up, from a 3.0 GHz to a 1.6 GHz top frequency.

## Figures

| run | figure | release 0.1 | after |
|---|---|---|---|
| tt | spur_dbc, mismatch_pct, offset_ps | -68.42, 0.109, -0.572 | -74.31, 0.109, 0.980 |
| ss | spur_dbc, mismatch_pct, offset_ps | -68.59, 0.206, 11.716 | -69.49, 0.206, 7.643 |
| ff | spur_dbc, mismatch_pct, offset_ps | -69.15, 0.175, 3.997 | -77.74, 0.175, -1.446 |
| tt, ss, ff | filter_leak_pa | 12.36, 12.33, 12.37 | 12.36, 12.33, 12.37 |
| tt sample 1 | spur_dbc, mismatch_pct, offset_ps | -73.67, 0.834, 13.037 | -74.30, 0.834, 9.490 |
| tt sample 2 | spur_dbc, mismatch_pct, offset_ps | -71.67, 1.689, 16.868 | -72.73, 1.689, 12.034 |
| tt, ss, ff | band_code | 9, 3, 23 | 9, 3, 23 |
| tt, ss, ff | kvco_ghz_per_v | -0.5854, -0.5122, -0.6376 | -0.5840, -0.5145, -0.6361 |

The before runs at ss and ff printed the release 0.1 figures again. mismatch_pct, filter_leak_pa
and the band agree with release 0.1, and Kvco is within 0.5%. The spur and the offset do not
agree, and are not expected to. Release 0.1 read them on a fixed 25 ps grid through the pump's
switching edges, where a skew change of 0.5 ps moved the ripple between 33 and 97 uV and the spur
between -74.2 and -64.9 dBc (step-grid.md). The after figures lie inside that spread.

The balance skew and the ripple of the new bench were checked against the same three-cycle run
with a fixed 5 ps step and the default chgtol, at the balance skew that the bench printed.

| corner | skew (ps) | net charge, bench and 5 ps (fC a cycle) | ripple, bench and 5 ps (uV) |
|---|---|---|---|
| ss | 7.643 | 0.0092, 0.0006 | 65.35, 65.69 |
| ff | -1.446 | -0.0074, 0.0079 | 20.11, 20.21 |

At 0.055 fC/ps the charge differences are 0.2 and 0.3 ps of skew, and the ripples differ by
0.5%.

## pfd_reset

| corner | CPU s before | CPU s after | held_mv before, after | open_mv before, after |
|---|---|---|---|---|
| tt | 100.0 | 20.1 | 0, 0 | 541.28, 541.32 |
| ss | not run | 22.0 | 0.0002, 0.0002 | 512.2, 512.22 |
| ff | not run | 23.5 | 0, 0 | 523.6, 523.68 |

The deck prints no cpu_s, so its CPU time is that of `signoff sim` with its ngspice child
(/usr/bin/time, user plus system), at a load of about 6. The before run at tt is the same deck run
by hand with signoff's start-up file, at a load of about 7.5. Both transients now run with chgtol
at 0.1 aC and a 500 ps maximum step, in place of a fixed 20 ps step. open_mv moves by up to 0.1
mV and held_mv, the row's figure, not at all.
