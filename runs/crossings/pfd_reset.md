# pfd_reset bench at the crossings

The pfd_reset deck (detector with its monitor load, pump, filter and bias, the detector held in
reset with the divider stopped for ten reference cycles, then the same run with the reset
released) was run once at each of the four crossings of runs/crossings/trim_top.md on commit
cb943ee, on the schematic, through `make -j 4 -k crossings` (command in runs/crossings/run-time.md), for example
`signoff sim benches/crossings.toml pfd_reset --corner ss_cold --samples 0 -j 1 --out build/crossings/pfd_reset/ss_cold`.

| crossing | held_mv (pfd_reset_hold, own, at most 5) | open_mv | vctl at the start (V) | CPU s |
|---|---|---|---|---|
| ss_cold | 0 | 529.08 | 0.855 | 21.8 |
| ff_hot_low | 0.0002 | 649.64 | 0.855 | 19.0 |
| ss_low_passives | 0.0002 | 653.30 | 0.855 | 16.1 |
| ff_high_passives | 0 | 538.97 | 0.945 | 18.7 |

The CPU time is the deck's elapsed time as benches/cpu_time.py reads it, since the deck runs one
single-threaded ngspice process. open_mv shows that the pump moves vctl once the reset is
released, so the held figure is not a stopped pump. The row holds at every crossing, with the
same figures as on the release 0.2 circuits (0, 0.0002, 0.0002 and 0 mV, open 529.1, 649.7, 653.3
and 539.0 mV).
