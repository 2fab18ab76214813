# Run time of the crossings

`make -j 4 -k crossings CROSSING_BENCHES="trim_top mmd model supply ilfd vco pump pfd_reset"` on
commit cb943ee ran the eight benches at the four crossings, four signoff processes at a time and
one ngspice thread each, from 01:50 to 02:25 UTC on the shared eight-core machine (load average 6
to 8 with other engineers' runs). The bench list only puts the longest benches first. The table
is the output of `build/venv/bin/python benches/cpu_time.py build/crossings`. The ilfd bench runs
three times at each crossing, at its own temperature and at both temperature ends.

| run | CPU s | CPU min |
|---|---|---|
| ilfd/ff_high_passives/spec/ilfd/ff_high_passives | 208.4 | 3.47 |
| ilfd/ff_high_passives/spec/ilfd/ff_high_passives_temp_-40 | 213.3 | 3.56 |
| ilfd/ff_high_passives/spec/ilfd/ff_high_passives_temp_125 | 216.0 | 3.60 |
| ilfd/ff_hot_low/spec/ilfd/ff_hot_low | 210.0 | 3.50 |
| ilfd/ff_hot_low/spec/ilfd/ff_hot_low_temp_-40 | 201.8 | 3.36 |
| ilfd/ff_hot_low/spec/ilfd/ff_hot_low_temp_125 | 187.9 | 3.13 |
| ilfd/ss_cold/spec/ilfd/ss_cold | 197.7 | 3.29 |
| ilfd/ss_cold/spec/ilfd/ss_cold_temp_-40 | 219.5 | 3.66 |
| ilfd/ss_cold/spec/ilfd/ss_cold_temp_125 | 190.0 | 3.17 |
| ilfd/ss_low_passives/spec/ilfd/ss_low_passives | 188.0 | 3.13 |
| ilfd/ss_low_passives/spec/ilfd/ss_low_passives_temp_-40 | 203.4 | 3.39 |
| ilfd/ss_low_passives/spec/ilfd/ss_low_passives_temp_125 | 189.5 | 3.16 |
| mmd/ff_high_passives/spec/mmd/ff_high_passives | 349.3 | 5.82 |
| mmd/ff_hot_low/spec/mmd/ff_hot_low | 330.1 | 5.50 |
| mmd/ss_cold/spec/mmd/ss_cold | 321.0 | 5.35 |
| mmd/ss_low_passives/spec/mmd/ss_low_passives | 344.1 | 5.74 |
| model/ff_high_passives/spec/model/ff_high_passives | 222.5 | 3.71 |
| model/ff_hot_low/spec/model/ff_hot_low | 201.4 | 3.36 |
| model/ss_cold/spec/model/ss_cold | 202.2 | 3.37 |
| model/ss_low_passives/spec/model/ss_low_passives | 231.3 | 3.85 |
| pfd_reset/ff_high_passives/spec/pfd_reset/ff_high_passives | 18.7 | 0.31 |
| pfd_reset/ff_hot_low/spec/pfd_reset/ff_hot_low | 19.0 | 0.32 |
| pfd_reset/ss_cold/spec/pfd_reset/ss_cold | 21.8 | 0.36 |
| pfd_reset/ss_low_passives/spec/pfd_reset/ss_low_passives | 16.1 | 0.27 |
| pump/ff_high_passives/spec/pump/ff_high_passives | 66.6 | 1.11 |
| pump/ff_hot_low/spec/pump/ff_hot_low | 63.8 | 1.06 |
| pump/ss_cold/spec/pump/ss_cold | 69.5 | 1.16 |
| pump/ss_low_passives/spec/pump/ss_low_passives | 68.3 | 1.14 |
| supply/ff_high_passives/spec/supply/ff_high_passives | 125.5 | 2.09 |
| supply/ff_hot_low/spec/supply/ff_hot_low | 127.1 | 2.12 |
| supply/ss_cold/spec/supply/ss_cold | 124.6 | 2.08 |
| supply/ss_low_passives/spec/supply/ss_low_passives | 116.6 | 1.94 |
| trim_top/ff_high_passives/spec/trim_top/ff_high_passives | 565.2 | 9.42 |
| trim_top/ff_hot_low/spec/trim_top/ff_hot_low | 481.8 | 8.03 |
| trim_top/ss_cold/spec/trim_top/ss_cold | 567.5 | 9.46 |
| trim_top/ss_low_passives/spec/trim_top/ss_low_passives | 514.5 | 8.57 |
| vco/ff_high_passives/spec/vco/ff_high_passives | 157.0 | 2.62 |
| vco/ff_hot_low/spec/vco/ff_hot_low | 125.5 | 2.09 |
| vco/ss_cold/spec/vco/ss_cold | 149.9 | 2.50 |
| vco/ss_low_passives/spec/vco/ss_low_passives | 137.4 | 2.29 |
| total, 40 runs | 8163.8 | 136.06 |

make ends with errors, because signoff sim returns an error where a binding or own row is missed:
trim_top and ilfd at ss_low_passives and ff_high_passives, supply at ss_cold and vco at
ff_high_passives. The model bench's misses at the crossings are stretch rows, which do not set the
error. The summary step of the target then does not run, and the table above was made with the
same command by hand. Every run finished and printed its figures.
