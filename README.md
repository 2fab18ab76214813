# hazel-spread

hazel-spread is a 1.0 GHz spread-spectrum clock generator for the transmit serializer of a serial-link PHY, on SKY130 at 1.8 V. It is a type-II charge-pump PLL from a 50 MHz reference, with a three-stage differential ring VCO, an injection-locked divide-by-2 under adaptive bias as the first feedback stage, and a TSPC multi-modulus divider behind it. A MASH 1-1 on the divider gives an optional 0.5% triangular down-spread at 31.25 kHz.

This is release 0.1: the whole loop as first-cut transistor circuits, locking at the typical corner in ngspice from preset codes. The logic around it (sequencer, searches, lock detection, registers), the real-number model and the layout come in later releases and are listed as open items in signoff/pending.

```
 ref_clk 50 MHz                                                       clk_out 1.0 GHz
 ──────► pfd ──up/dn──► charge_pump ──vctl──► vco (3 x vco_cell, ──► diff_to_cmos ─► clkbuf_16 ─► serializer
          ▲ rst             │            │     vco_replica, band[4:0])
          │           loop_filter (R1 C1 C2 to vdda, preset to vmid)
          │                                        │ vco_p/n
      div_clk 50 MHz                               ▼
          └── mmd (3 x mmd_cell, p retimed, /8..15) ◄─ scl_to_cmos ◄─ ilfd_core (/2) ◄─ ilfd_bias (trim[3:0], boost)
                 ▲ p_next[2:0]                                                           ▲ vref, iref
           spread (profile, MASH 1-1; rtl/)                                            beta_bias
```

## Results

Every figure below is from the schematic, in the CI run of release 0.1 (`.ci/run` on a clean clone, `make test`, recorded with each bench's per-corner output in runs/signoff/ci-release-0.1.md). Corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). Rows marked "own" are the project's own rows, beyond the specification's.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lock_typical, lock_all: phase error over the last 20 cycles | at most 100 ps (lock_typical at tt) | 23.7 ps | 40.4 ps | 14.5 ps | loop |
| lock_start_error | at least 1000 ps | 2984.6 ps | 2993.5 ps | 2973.3 ps | loop |
| power (power_all at ss, ff) | at most 12 mW | 4.026 mW | 3.328 mW | 4.815 mW | loop |
| vco_cover_low | at most 0.9 GHz | 0.5218 GHz | 0.4246 GHz | 0.6881 GHz | vco |
| vco_cover_high | at least 1.1 GHz | 1.4739 GHz | 1.2312 GHz | 1.8438 GHz | vco |
| vco_band_overlap | at least 25% | 690.7% | 421.4% | 1022.4% | vco |
| vco_gain (own), Kvco at the lock point | -0.75 to -0.35 GHz/V | -0.5984 | -0.5192 | -0.6352 | vco |
| vco_drift (own), vctl margin after 165 C with the band fixed | at least 0 mV | 419.5 mV | 369.5 mV | 394.0 mV | vco_drift |
| supply_jitter (supply_jitter_all at tt, ff) | at most 20 ps | 9.90 ps | 11.84 ps | 12.75 ps | supply |
| duty_cycle (stretch) | 45 to 55% | 49.10% | 49.26% | 49.29% | supply |
| ilfd_lock_low, ilfd_lock_high, at 27 C, -40 C and 125 C | at most 0.9, at least 1.1 GHz | 0.45 to 1.60 GHz | 0.45 to 1.60 GHz | 0.45 to 1.60 GHz | ilfd |
| ilfd_drift_low, ilfd_drift_high (stretch) | at most 0.9, at least 1.1 GHz | 0.45 to 1.60 GHz | 0.45 to 1.2156 GHz | 0.45 to 1.60 GHz | ilfd |
| ilfd_free_rate (own) | 0.42 to 0.51 GHz | 0.4871 GHz | 0.4851 GHz | 0.4958 GHz | ilfd |
| ilfd_boost_low, ilfd_boost_high (own) | at most 0.6, at least 1.6 GHz | 0.45 to 1.60 GHz | 0.45 to 1.60 GHz | 0.45 to 1.60 GHz | ilfd |
| mmd_fmax | at least 0.8 GHz | 1.68 GHz | 1.44 GHz | 1.68 GHz | mmd |
| mmd_input_duty (own) | 45 to 55% | 50.39% | 50.33% | 50.22% | mmd |
| ref_spur | at most -35 dBc | -68.42 dBc | -68.59 dBc | -69.15 dBc | pump |
| pump_mismatch (own) | at most 5% | 0.109% | 0.206% | 0.175% | pump |
| filter_leakage (own) | at most 1000 pA | 12.36 pA | 12.33 pA | 12.37 pA | pump |
| pfd_reset_hold (own), vctl moved with the detector held | at most 5 mV | 0 mV | 0.0002 mV | 0 mV | pfd_reset |

Over five fixed-seed mismatch samples at tt: ref_spur -74.27 to -68.51 dBc, pump_mismatch 0.826 to 3.296%, and the ilfd locks from 0.45 to 1.60 GHz in every sample. The ilfd sweeps run from 1.0 GHz out to 0.45 and 1.60 GHz, so a lock or boost edge at those values is the end of the swept span.

Not measured yet, and open in signoff/pending: loop bandwidth, peaking and phase margin, spread depth and profile error, random jitter and model agreement (the real-number model and noise budget are not built), and the logic rows (the sequencer, searches, lock detection and registers are not built). The whole transistor loop takes 28 to 33 CPU minutes a corner here (runs/loop/corners-110-cycles.md), so the two-run form the specification allows above 30 minutes is also pending.

![Lock transient at tt](doc/lock_tt.png) ![VCO tuning curves at tt](doc/tuning_tt.png)

Both plots are from the schematic: `make lock` (signoff sim of the loop bench at tt) and `make tuning` (the vco bench at tt).

## Running it

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with ngspice, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay open, `signoff run` ends `SIGNOFF OPEN` and the open items are those in signoff/pending.

| command | what it does |
|---|---|
| `make lock` | the main job: the whole transistor loop at tt, from the codes the start-up searches pick, and its plot doc/lock_tt.png |
| `make test` | the tests: the measurement tests, the RTL test, `signoff run signoff/hazel.toml`, and the open items |

`make bench BENCH=vco CORNER=ss` runs one bench at one corner, `make plots` remakes the committed plots (doc/tuning_tt.png, doc/lock_tt.png), and `make loop-behavioural` runs the loop with a behavioural oscillator and divider around the transistor detector, pump and filter. CI (.ci/run) installs numpy, scipy and matplotlib with pip and runs `make test`.

## Blocks

Each leaf is one hand-written SPICE subcircuit in circuits/. The parents vco, mmd and hazel_pll only instantiate leaves and kit cells. Supplies are vdda (analog), vddd (divider, logic and output buffer) and vss, all at 1.8 V. Control inputs are CMOS levels and active high.

| cell | ports, in order | notes |
|---|---|---|
| beta_bias | en iref_cp iref_vco iref_ilfd vref vdda vss | each iref_* sinks 10 uA; vref about 0.70 V, flat over temperature |
| pfd | ref div rst up upb dn dnb vdda vss | two sky130_fd_sc_hd__dfrtp_1 with a delayed reset; rst clears and holds both |
| charge_pump | up upb dn dnb en isel0 isel1 iref vctl vdda vss | up sinks Icp from vctl; Icp = 12.5 uA x (2 + isel0 + 2 isel1) |
| loop_filter | vctl preset vmid vdda vss | R1 6.5 k, C1 68 pF, C2 1.7 pF to vdda; preset ties vctl to vmid = vdda/2 |
| vco_cell | inp inn outp outn vctl vbp_fix vbn band0 band1 band2 band3 band4 vdda vss | band code 0 is the fastest |
| vco_replica | vctl en iref vbn vbp_fix vdda vss | swing and load bias |
| vco | vctl en band0 band1 band2 band3 band4 iref outp outn vdda vss | parent; outp/outn is the tap stage; en low stops it with outp = outn |
| diff_to_cmos | inp inn out vdda vss | at the VCO output |
| ilfd_core | inp inn outp outn vtail vdda vss | SCL master-slave flip-flop in negative feedback |
| ilfd_bias | en trim0 trim1 trim2 trim3 boost iref vref vtail vdda vss | a higher trim code runs the divider faster |
| scl_to_cmos | inp inn out vdda vss | NMOS input, after the ILFD |
| mmd_cell | fin mod_in p fout mod_out vddd vss | TSPC 2/3 cell |
| mmd | fin p_next0 p_next1 p_next2 run div vddd vss | parent; M = 8 + p, p retimed by cell 0's mod_out; run low holds it still |
| hazel_pll | ref_clk en pfd_rst cp_en preset isel0 isel1 band0..band4 trim0..trim3 boost p_next0..p_next2 mmd_run clk_out div_clk vctl vdda vddd vss | parent, with the output clkbuf_16 |

The VCO gain is negative, so an up pulse (reference leading) lowers vctl. The charge pump's working range is 0.45 V to vdda - 0.45 V, and the preset level vmid is its middle.

The spread logic (rtl/spread.sv with rtl/profile.sv and rtl/mash.sv) runs on div_clk. With spread off it gives p_next = 2 (M = 10) exactly. Spread on starts at the top of the triangle and spread off is taken only there, so the mean modulus is continuous at both. p_next leaves a flip-flop directly, and the value launched at div_clk edge n sets the period from edge n + 1 to n + 2.

| spread port | width | direction |
|---|---|---|
| div_clk, rst_n | 1 | in |
| spread_en | 1 | in, from the ref_clk domain |
| step | 8 | in, from the ref_clk domain (default 66) |
| p_next | 3 | out, to mmd |
| active, fraction | 1, 20 | out |

## Layout of the repository

circuits/ holds the subcircuits, benches/ the ngspice benches and their Python scripts, rtl/ the logic, signoff/ the configuration with the copied lock and the pending list, tests/ the project's own tests (tests/cases/ for inputs we wrote), doc/ the design review, failure notes and plots, runs/ the records of attempts that figures cite.
