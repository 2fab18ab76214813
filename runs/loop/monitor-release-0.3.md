# Whole transistor loop with the detector's monitor outputs

hazel_pll now brings out up_mon and dn_mon, buf_1 copies of the detector's flip-flop outputs
(runs/pump/monitor-release-0.3.md). In the loop bench each is loaded with lock_detect's three input
cells (xor2_1, mux4_1, dlygate4sd3_1) and 12 fF of wire, with the cells on the bench's own supply,
so their current is not in power_mw. The bench saves both monitors and judges them over the last
20 of the 70 compared cycles, the same cycles as lock_all:

- monitor_up_ps and monitor_dn_ps are the widest pulse of each monitor, at vdd/2, and
  monitor_pulse_ps the wider of the two
- monitor_errors counts the cycles in which a monitor pulse is still high 5 ns after its own
  rising edge, which lock_detect marks as an error (its window is one quarter of the reference
  period, 5.00 to 5.20 ns over the kit's Liberty corners in RTL simulation)

A cycle owns the pulses that rise within half a period of its reference edge, and a cycle without
a pulse on either monitor fails the bench, because the detector resets both outputs together
every cycle. A pulse still high when the run ends is an error once it has lasted 5 ns and fails
the bench before that. The rows are monitor_pulse (at most 5000 ps) and monitor_errors (at most 0).

## Runs

    signoff sim signoff/hazel.toml loop --corner CORNER --samples 0 -j 1

Each run was made from a copy of the tree at its commit, on the shared machine at load averages of
4 to 7. All figures are from the schematic. 31d5fce is the bench with the monitors and the single
run of runs/loop/run-time-release-0.3.md, 4859a4b has the monitors with the separate open run,
and 575b6c3 is the release 0.2 CI record without monitors.

| figure (row, limit) | tt | ss | ff |
|---|---|---|---|
| trim_code, band_code | 6, 15 | 5, 7 | 7, 31 |
| vctl_lock_point_v, vctl_preset_v | 0.9408, 0.9450 | 0.8963, 0.8998 | 1.0082, 1.0128 |
| preset_freq_err_mhz | 2.541 | 1.868 | 2.842 |
| start_err_ps (lock_start_error, at least 1000 ps) | 1422.7 | 1398.4 | 1437.6 |
| start_freq_err_mhz | 0.061 | -0.061 | 0.061 |
| lock_err_ps (lock_typical and lock_all, at most 100 ps) | 32.5 | 69.6 | 17.9 |
| offset_ps, drift_ps_per_cycle | -21.6, 0.735 | -48.8, 1.645 | -15.6, -0.049 |
| agree_pct (model_agreement, at most 20%) | 3.54 | 4.79 | 3.24 |
| power_mw (power at tt and power_all, at most 12 mW) | 6.292 | 5.147 | 7.545 |
| monitor_up_ps, monitor_dn_ps | 236.1, 244.1 | 365.4, 396.3 | 154.5, 156.5 |
| monitor_pulse_ps (monitor_pulse, at most 5000 ps) | 244.1 | 396.3 | 156.5 |
| monitor_errors (monitor_errors, at most 0) | 0 | 0 | 0 |
| cpu_s | 819.4 | 724.5 | 1150.0 |
| user + system s of signoff sim | 821.6 | 726.5 | 1153.0 |

Every row is met at every corner. Over all 70 cycles at tt the widest up_mon pulse is 1.70 ns, in
the first cycle after the 1.42 ns step, and no cycle outlasts the window.

Against the release 0.2 CI run (README: 30.7, 69.2 and 7.1 ps lock error, 1421.7, 1421.7 and
1437.1 ps start error, 3.47, 5.08 and 3.88% agreement, 6.286, 5.141 and 7.538 mW) the runs with the
monitors moved as below. The 575b6c3 runs at tt and ff repeat the CI run's figures to the last
digit.

| figure | corner | 575b6c3 | 4859a4b | 31d5fce |
|---|---|---|---|---|
| lock_err_ps | tt | 30.7 | 32.5 | 32.5 |
| offset_ps | tt | -21.3 | -21.6 | -21.6 |
| agree_pct | tt | 3.47 | 3.48 | 3.54 |
| lock_err_ps | ff | 7.1 | 19.5 | 17.9 |
| offset_ps | ff | -6.1 | -16.4 | -15.6 |
| drift_ps_per_cycle | ff | -0.080 | -0.161 | -0.049 |
| start_err_ps | ff | 1437.1 | 1437.1 | 1437.6 |
| agree_pct | ff | 3.88 | 3.32 | 3.24 |
| power_mw | ff | 7.538 | 7.545 | 7.545 |
| cpu_s | ff | 915.9 | 1190.8 | 1150.0 |

At ff the monitor buffers moved the loop's static phase offset by 10.3 ps (4859a4b against
575b6c3, both with the separate open run), and lock_err_ps, which is set by the offset there,
from 7.1 to 19.5 ps. At tt they moved it by 0.3 ps. The pump bench's balance skew moved by only
1.7 ps at ff, so the loop sees more of the change than the pump bench does. The cause was not
found in this session (doc/failures/pfd-monitor-offset-ff.md). lock_all keeps 80 ps of margin at
ff, and ss (69.6 ps) stays the corner that sets it. ss was not run without the monitors.

## Other benches with the monitor load

trim_top and the behavioural loop deck also instantiate pfd or hazel_pll and were run once at
commit 31d5fce to show that they still run with the new ports and load.

    signoff sim signoff/hazel.toml trim_top --corner CORNER --samples 0 -j 1
    make loop-behavioural

| bench | corner | figures | cpu_s | user + system s |
|---|---|---|---|---|
| trim_top | tt | rate_gap_steps 0.317, trim_ok 1, scl_off_ua 0.0017, out_off_ua 0.0009, parked_v 0.0001, runt_pulses 0 | 566.9 | 569.1 |
| trim_top | ss | rate_gap_steps 0.454, trim_ok 1, scl_off_ua 0.0261, out_off_ua 0.0158, parked_v 0, runt_pulses 0 | 419.3 | 421.3 |
| loop-behavioural | tt | start_err_ps 2959.7, lock_err_ps 2.1 | | 407.8 |

Every trim_top row is met at both corners with the figures of the release 0.2 CI run, except
rate_gap_steps at ss, 0.454 against 0.453. trim_top was not run at ff.
