# pump offset, attempt 3: down outputs reordered

The down outputs of pfd were rebuilt so that dnb comes through three inverters (inv_1, inv_1,
inv_2) and dn through the pass gate, inv_1 and inv_2. Up was left as committed. Both switch pairs
then start conducting on an edge from the pass-gate path and stop on one from the inverter path,
so the difference between the paths no longer enters the two sides with opposite signs.
charge_pump is unchanged.

Runs:
- `signoff sim build/dev/offset2.toml pump --corner tt -j 1 --out build/signoff/offset2.sim.pump_tt`
  (this command also runs the five samples)
- the same with `--corner ss` and `--corner ff` (ss stopped after two samples, ff after the
  nominal run, to free the cores for attempt 4)

| corner | offset_ps | spur_dbc | mismatch_pct | filter_leak_pa |
|---|---|---|---|---|
| tt | -22.698 | -79.62 | 0.109 | 12.36 |
| tt, 5 samples | -42.895 to +12.801 (sigma 20.6) | -79.74 to -70.95 | 0.582 to 3.08 | 12.34 to 12.38 |
| ss | -26.321 | -74.95 | 0.206 | 12.33 |
| ss, samples 1 and 2 | -22.377, -32.255 | | | |
| ff | -20.158 | -84.51 | 0.175 | 12.37 |

The tt samples were -13.9, -26.6, +12.8, -24.1 and -42.9 ps. For comparison, the committed
circuits gave -39.342 ps at tt and -55.8 to -24.0 ps over the samples (run of
build/work/offset/base_tt.log, before the latest VCO change, which does not enter the offset).

The scratch harness gave -15.1, -26.3 and -21.4 ps at tt, ss and ff. The per-switch charges show
the down pair now within 12 ps of its flip-flop pulse at every corner, and the up pair still about
23 ps wider. The offset roughly halved, but the row is still missed and the spread over the samples
grew. pfd_reset was not run on this version.
