# Whole transistor loop at the three corners, after the VCO supply fixes

Schematic runs of benches/loop.py with the VCO of runs/supply/attempt-4.md, one corner each,
from the codes the start-up searches picked at that corner and a 3 ns start error (divider
lagging), 120 reference cycles after the detector's release:

    signoff sim signoff/hazel.toml loop --corner tt -j 1
    signoff sim build/dev/loop_ss.toml loop --corner ss -j 1
    signoff sim build/dev/loop_ff.toml loop --corner ff -j 1

The two development configurations are copies of signoff/hazel.toml under other names, so that
each run has its own folder. The three runs went side by side with three to five other ngspice
runs on the eight cores. Wall time is from the bench's first deck to its last output.

| corner | trim | band | vctl preset (V) | start_err_ps | lock_err_ps | drift (ps/cycle) | power_mw | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 9 | 0.9004 | 2984.4 | 58.8 | 0.084 | 4.024 | 24.9 min |
| ss | 6 | 3 | 0.8733 | 2993.3 | 82.3 | 0.478 | 3.326 | 23.5 min |
| ff | 11 | 23 | 0.9528 | 2973.0 | 47.5 | -0.105 | 4.813 | 26.5 min |

lock_typical and lock_all are met at every corner. The loop still settles to a static offset with
the divider leading, and at ss it is still drifting by about half a picosecond a cycle at the end
of the run. Power rose by about 0.6 mW at each corner, from the cascode bias copies in the ring
cells and the faster output converter.
