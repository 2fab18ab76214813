# hazel-spread

hazel-spread is a 1.0 GHz spread-spectrum clock generator for the transmit serializer of a serial-link PHY, on SKY130 at 1.8 V. It is a type-II charge-pump PLL from a 50 MHz reference, with a three-stage differential ring VCO, an injection-locked divide-by-2 under adaptive bias as the first feedback stage, and a TSPC multi-modulus divider behind it. A MASH 1-1 on the divider gives an optional 0.5% triangular down-spread at 31.25 kHz.

Release 0.1 was the whole loop as first-cut transistor circuits, locking in ngspice from preset codes. Release 0.2, in progress, adds the start-up logic (sequencer, trim and band searches, lock detection) with its real-number block models and self-checking bench, the loop model and noise budget that give bandwidth, peaking, phase margin, spread and random jitter from block measurements at each corner, the model's agreement with the transistor loop, the repairs of the review of release 0.1 (one enable a block, the divider's adaptive bias, the pump reference, the VCO's fast end, band steps and bias noise, the converters' enables), and benches cut to a CPU budget. The register block, the modes, the flow and the layout, and the items listed in signoff/pending, are still open.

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

Every figure below is from the clean-clone CI run of release 0.2 (`.ci/run` with an empty HOME at commit ed8f2da, `make test`), recorded with the CPU time of every run in runs/signoff/ci-release-0.2.md. Corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). The source column says whether a figure comes from the schematic (transistors) or from the model (the loop model fed by block simulations of the schematic at that corner). No block is drawn yet, so no figure is from an extracted layout. Rows marked "own" are the project's own rows.

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| lock_typical, lock_all: phase error over the last 20 of 70 cycles | at most 100 ps | 56.2 ps | 67.8 ps | 29.1 ps | loop | schematic |
| lock_start_error | at least 1000 ps | 1423.5 ps | 1427.2 ps | 1435.3 ps | loop | schematic |
| model_agreement: model against transistors after the step | at most 20% | 6.49% | 9.17% | 6.98% | loop | model and schematic |
| power (power_all at ss, ff) | at most 12 mW | 4.026 mW | 3.328 mW | 4.815 mW | loop | schematic |
| loop_bandwidth_low, loop_bandwidth_high | 1 to 4 MHz | 2.289 MHz | 2.605 MHz | 2.180 MHz | model | model |
| loop_peaking | at most 3 dB | 1.43 dB | 1.05 dB | 1.90 dB | model | model |
| phase_margin | at least 50 deg | 65.3 deg | 66.2 deg | 62.1 deg | model | model |
| spread_depth_low, spread_depth_high | 0.45 to 0.55% | 0.5066% | 0.5066% | 0.5068% | model | model |
| spread_profile_error | at most 0.05% | 0.0188% | 0.0184% | 0.0196% | model | model |
| random_jitter | at most 15 ps | not measured | not measured | not measured | model | open |
| vco_cover_low | at most 0.9 GHz | 0.5211 GHz | 0.4242 GHz | 0.6877 GHz | vco | schematic |
| vco_cover_high | at least 1.1 GHz | 1.4734 GHz | 1.2315 GHz | 1.8447 GHz | vco | schematic |
| vco_band_overlap | at least 25% | 692.3% | 422.3% | 1020.7% | vco | schematic |
| vco_gain (own), Kvco at the lock point | -0.75 to -0.35 GHz/V | -0.5995 | -0.5184 | -0.6354 | vco | schematic |
| vco_drift (own), vctl margin after 165 C with the band fixed | at least 0 mV | 420.4 mV | 370.9 mV | 394.7 mV | vco_drift | schematic |
| supply_jitter (supply_jitter_all at tt, ff) | at most 20 ps | 9.90 ps | 11.86 ps | 12.80 ps | supply | schematic |
| duty_cycle (stretch) | 45 to 55% | 49.10% | 49.26% | 49.29% | supply | schematic |
| ilfd_lock_low, ilfd_lock_high, at -40 C and 125 C | at most 0.9, at least 1.1 GHz | below 0.45 to above 1.60 GHz | below 0.45 to above 1.60 GHz | below 0.45 to above 1.60 GHz | ilfd | schematic |
| ilfd_drift_low, ilfd_drift_high (stretch) | at most 0.9, at least 1.1 GHz | below 0.45 to above 1.60 GHz | below 0.45 to 1.1625 GHz | below 0.45 to above 1.60 GHz | ilfd | schematic |
| ilfd_free_rate (own) | 0.42 to 0.51 GHz | 0.4872 GHz | 0.4861 GHz | 0.4959 GHz | ilfd | schematic |
| ilfd_boost_low, ilfd_boost_high (own) | at most 0.6, at least 1.6 GHz | below 0.45 to above 1.60 GHz | below 0.45 to above 1.60 GHz | below 0.45 to above 1.60 GHz | ilfd | schematic |
| mmd_fmax | at least 0.8 GHz | above 1.68 GHz | 1.405 GHz | above 1.68 GHz | mmd | schematic |
| mmd_input_duty (own) | 45 to 55% | 50.39% | 50.33% | 50.22% | mmd | schematic |
| ref_spur | at most -35 dBc | -74.31 dBc | -69.49 dBc | -77.72 dBc | pump | schematic |
| pump_mismatch (own) | at most 5% | 0.109% | 0.206% | 0.175% | pump | schematic |
| filter_leakage (own) | at most 1000 pA | 12.36 pA | 12.33 pA | 12.37 pA | pump | schematic |
| pfd_reset_hold (own), vctl moved with the detector held | at most 5 mV | 0 mV | 0.0002 mV | 0 mV | pfd_reset | schematic |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | logic | RTL around the block models |

The ilfd and mmd searches stop at the ends of their spans (0.45 and 1.60 GHz for the divide-by-2, 1.68 GHz for the MMD). Where the block still divides there, the bench prints the span end with a bound flag, and the table gives it as "below" or "above". Over five fixed-seed mismatch samples at tt: ref_spur -74.69 to -68.75 dBc, pump_mismatch 0.825 to 3.295%, and the divide-by-2 divides from below 0.45 to above 1.60 GHz in every sample.

The ref_spur figures differ from release 0.1 (-68.42, -68.59 and -69.15 dBc) because the pump bench now lets the time step follow the pump's switching edges; release 0.1's figure was one point of a spread of -74 to -65 dBc set by where the edges fell on a fixed 25 ps grid (runs/pump/step-grid.md). The loop now starts from a 1.5 ns step at the loop's own lock point, where release 0.1 started from 3 ns with a frequency error besides, so its settled errors are not comparable with release 0.1's (runs/loop/corners-release-0.2.md).

The model bench was also run at four crossings of process, supply, temperature and passives (runs/model/crossings.md). At 50 uA the loop rows hold there (1.63 to 3.36 MHz, at least 62 deg), but the pump current runs from 37 to 73 uA because its reference is still PTAT (pending: pump_reference).

Not measured yet, and open in signoff/pending: random jitter (the noise budget waits for the VCO's bias repair), the flow rows (release 0.4), and the stretch rows' spread-on jitter, cold start and area figures. The whole transistor loop takes 28 to 33 CPU-minutes a corner, over the 25-minute cap, and the whole of CI about 194 CPU-minutes, over 180 (pending: loop_run_time, ci_cpu_budget).

![Lock transient at tt](doc/lock_tt.png) ![VCO tuning curves at tt](doc/tuning_tt.png)

Both plots are from the schematic. doc/lock_tt.png is drawn from the loop bench's tt run at commit 3d7a196 (runs/loop/corners-release-0.2.md), and doc/tuning_tt.png by `make tuning` (the vco bench at tt, three control points a band) at commit ed8f2da.

## Running it

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with ngspice, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay open, `signoff run` ends `SIGNOFF OPEN` and the open items are those in signoff/pending.

| command | what it does |
|---|---|
| `make lock` | the main job: the whole transistor loop at tt, from the codes the start-up searches pick, and its plot doc/lock_tt.png |
| `make test` | the tests: the measurement tests, the RTL tests, `signoff run signoff/hazel.toml`, and the open items |
| `make cpu-record` | the CPU time of every run of the last `signoff run`, from the runs' own logs |

`make bench BENCH=vco CORNER=ss` runs one bench at one corner, `make plots` remakes the committed plots (doc/tuning_tt.png, doc/lock_tt.png), and `make loop-behavioural` runs the loop with a behavioural oscillator and divider around the transistor detector, pump and filter. `bash tests/rtl/logic.sh` runs the logic bench and the reset test alone. The Python packages (numpy, scipy, matplotlib) are installed by `make venv` into build/venv, which every bench and test uses. CI (.ci/run) checks that the tools are there and runs `make test`.

## Blocks

Each leaf is one hand-written SPICE subcircuit in circuits/. The parents vco, mmd and hazel_pll only instantiate leaves and kit cells. Supplies are vdda (analog), vddd (divider, logic and output buffer) and vss, all at 1.8 V. Control inputs are CMOS levels and active high.

| cell | ports, in order | notes |
|---|---|---|
| beta_bias | en iref_cp iref_vco iref_ilfd vref vdda vss | iref_vco and iref_ilfd sink 10 uA (PTAT); iref_cp sinks vref over eleven units of R1's resistor, so Icp x R1 holds; vref about 0.70 V, flat over temperature |
| pfd | ref div rst up upb dn dnb vdda vss | two sky130_fd_sc_hd__dfrtp_1 with a delayed reset; rst clears and holds both |
| charge_pump | up upb dn dnb en isel0 isel1 iref vctl vdda vss | up sinks Icp from vctl; Icp = 12.5 uA x (2 + isel0 + 2 isel1) |
| loop_filter | vctl preset vmid vdda vss | R1 6.5 k, C1 47.6 pF, C2 1.7 pF to vdda; preset ties vctl to vmid = vdda/2 |
| vco_cell | inp inn outp outn vctl vbp_fix vbn vcasc band0 band1 band2 band3 band4 vdda vss | band code 0 is the fastest |
| vco_replica | vctl en iref vbn vbp_fix vcasc vdda vss | swing, load and cascode bias, one for the three stages |
| vco | vctl en band0 band1 band2 band3 band4 iref outp outn vdda vss | parent; outp/outn is the tap stage; en low stops it with outp = outn |
| diff_to_cmos | inp inn en out vdda vss | at the VCO output; en low cuts its tail and parks out high |
| ilfd_core | inp inn outp outn vtail vdda vss | SCL master-slave flip-flop in negative feedback |
| ilfd_bias | en trim0 trim1 trim2 trim3 boost iref vref vtail vdda vss | a higher trim code runs the divider faster |
| scl_to_cmos | inp inn en out vdda vss | NMOS input, after the ILFD; en low cuts its tail and parks out low |
| mmd_cell | fin mod_in p fout mod_out vddd vss | TSPC 2/3 cell |
| mmd | fin p_next0 p_next1 p_next2 run div vddd vss | parent; M = 8 + p, p retimed by cell 0's mod_out; run low holds it still |
| hazel_pll | ref_clk bias_en vco_en ilfd_en scl_en out_en pfd_rst cp_en preset isel0 isel1 band0..band4 trim0..trim3 boost p_next0..p_next2 mmd_run clk_out div_clk vctl vdda vddd vss | parent, with the output clkbuf_16; one enable a block, driven by hazel_logic |

The VCO gain is negative, so an up pulse (reference leading) lowers vctl. The charge pump's working range is 0.45 V to vdda - 0.45 V, and the preset level vmid is its middle.

The spread logic (rtl/spread.sv with rtl/profile.sv and rtl/mash.sv) runs on div_clk. With spread off it gives p_next = 2 (M = 10) exactly. Spread on starts at the top of the triangle and spread off is taken only there, so the mean modulus is continuous at both. p_next leaves a flip-flop directly, and the value launched at div_clk edge n sets the period from edge n + 1 to n + 2.

| spread port | width | direction |
|---|---|---|
| div_clk, rst_n | 1 | in |
| spread_en | 1 | in, from the ref_clk domain |
| step | 8 | in, from the ref_clk domain (default 66) |
| p_next | 3 | out, to mmd |
| active, fraction | 1, 20 | out |

## Logic and model

The start-up logic (rtl/, top module hazel_logic) is described in doc/logic.md, with its sequence, the search rules and the lock-detect rules. Its bench (tests/rtl/logic_tb.sv) closes the loops around real-number SystemVerilog block models (model/*.sv) whose parameters by corner are in tests/cases/model_corners.txt, and prints logic.failures. An Icarus test of the whole logic through reset prints logic.reset_unknown.

The loop model (model/*.py) takes Icp, Kvco and the filter's R1, C1 and C2 from short block simulations at the corner (benches/blocks.py), and gives the closed-loop bandwidth, peaking and phase margin with the detector's half-period sampling lag. Spread depth and profile error come from the spread RTL's moduli run through the model's time-domain loop and a 1 MHz measurement low-pass. The loop bench takes the same block measurements and compares the model's step response, started from the transistor run's own phase and frequency error, with the transistors' phase error at each reference edge (loop.agree_pct).

## Layout of the repository

circuits/ holds the subcircuits, benches/ the ngspice benches and their Python scripts, rtl/ the logic, model/ the real-number block models and the Python loop model, signoff/ the configuration with the copied lock and the pending list, tests/ the project's own tests (tests/cases/ for inputs we wrote, tests/faults/ for the planted faults), doc/ the design review, the logic note, failure notes and plots, runs/ the records of attempts that figures cite.
