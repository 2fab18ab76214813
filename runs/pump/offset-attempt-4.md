# pump offset, attempt 4: inverter-only up outputs

Attempt 3 left the up pair about 23 ps wider than its flip-flop pulse at every corner. The per-switch
charges showed that this pair starts conducting when upb leaves vdda and stops when up leaves vdda,
so its window is the qup-fall delay to up (inv_1 rising, then inv_2) less the qup-rise delay to upb
(pass gate, then inv_2). The minimum pass gate is much faster than inv_1's rising edge. In this
attempt the up side's pass gate was replaced by two inv_1, so both edges that set the window go
through an inv_1 rising output and an inv_2 falling one, and the window differs from the pulse by
about one inv_1 falling delay. The down outputs are those of attempt 3. charge_pump is unchanged.
This is the version now in circuits/pfd.spice.

Runs:
- `signoff sim build/dev/offset2.toml pump --corner tt -j 1 --out build/signoff/offset2.sim.pump_tt2`
  (with its five samples)
- `signoff sim build/dev/offset2.toml pump --corner ss -j 1 --out build/signoff/offset2.sim.pump_ss2`
  (stopped during sample 2)
- `signoff sim build/dev/offset2.toml pump --corner ff -j 1 --out build/signoff/offset2.sim.pump_ff2`
  (stopped in sample 2, whose VCO band search ran for 8 minutes in one ngspice deck)

| corner | offset_ps | spur_dbc | mismatch_pct | filter_leak_pa |
|---|---|---|---|---|
| tt | -0.572 | -68.42 | 0.109 | 12.36 |
| ss | +11.716 | -68.59 | 0.206 | 12.33 |
| ff | +3.997 | -69.15 | 0.175 | 12.37 |
| ss sample 1 | +19.135 | -68.84 | 0.885 | 12.33 |
| ff sample 1 | +17.706 | -74.03 | 1.057 | 12.39 |
| tt, 5 samples | -1.910 to +23.203 (sigma 9.24) | -74.27 to -68.51 | 0.826 to 3.296 | 12.34 to 12.38 |

The tt samples were +13.0, +16.9, +23.2, +12.3 and -1.9 ps. Their spread is smaller than with the
committed circuits (sigma 14.7 ps) but their centre sits about 13 ps above the nominal run, so
four of the five miss 10 ps. Where that shift comes from was not examined.

pfd_reset (`signoff sim build/dev/offset2.toml pfd_reset --corner CORNER -j 1`) gives held_mv =
0, 0.0002 and 0 at tt, ss and ff.

The scratch harness gave +5.4, +10.0 and -1.6 ps at tt, ss and ff for the same netlist.

The nominal offset is within 10 ps at tt and ff and 1.7 ps over at ss. The spur rose by about
11 dB at tt against attempt 3 and stays more than 30 dB inside its row; the cause of the rise was
not examined.
