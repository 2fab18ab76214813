# hazel-spread

hazel-spread is a 1.0 GHz spread-spectrum clock generator for the transmit serializer of a serial-link PHY, on SKY130 at 1.8 V. It is a type-II charge-pump PLL from a 50 MHz reference, with a three-stage differential ring VCO, an injection-locked divide-by-2 under adaptive bias as the first feedback stage, and a TSPC multi-modulus divider behind it. A MASH 1-1 on the divider gives an optional 0.5% triangular down-spread at 31.25 kHz.

Release 0.1 was the whole loop as first-cut transistor circuits, locking in ngspice from preset codes. Release 0.2 added the start-up logic with its real-number block models and self-checking bench, the loop model and noise budget, and the repairs of the review of release 0.1. Release 0.3, first part, makes the divider calibrate in every mismatch sample and repairs the review of release 0.2 (doc/design_review.rst, W1 to W14): the divide-by-2's clock pair is AC-coupled onto a gate bias of its own, so the free rate that the trim search centres is the rate it has in operation, its ring starts and runs at the codes a search visits, and its trim is a 5-bit DAC whose step is at most 2.4 counts of the verifying window. The detector brings out monitor copies of up and dn for the lock detector, loss of lock is also declared on the divider's count, the band search waits for the VCO's load bias, and the cold start runs on the blocks measured at its corner. The drawn and extracted divider (release 0.3, second part), the register block, the modes, the flow and the items listed in signoff/pending are still open.

```
 ref_clk 50 MHz                                                       clk_out 1.0 GHz
 ──────► pfd ──up/dn──► charge_pump ──vctl──► vco (3 x vco_cell, ──► diff_to_cmos ─► clkinv_16 ─► serializer
          ▲ rst             │            │     vco_replica, band[4:0])
          │           loop_filter (R1 C1 C2 to vdda, preset to vmid)
          │                                        │ vco_p/n
      div_clk 50 MHz                               ▼
          └── mmd (3 x mmd_cell, p retimed, /8..15) ◄─ scl_to_cmos ◄─ ilfd_core (/2) ◄─ ilfd_bias (trim[4:0], boost)
                 ▲ p_next[2:0]                                                           ▲ vref, iref
           spread (profile, MASH 1-1; rtl/)                                            beta_bias
```

## Results

Every figure below is from the clean-clone CI run of the release 0.3 divider (`.ci/run` with an empty HOME at commit f81cbbe, `make test`), recorded with the CPU time of every run in runs/signoff/ci-release-0.3.md. Corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). The source column says whether a figure comes from the schematic (transistors) or from the model (the loop model and noise budget fed by block simulations of the schematic at that corner). No block is drawn yet, so no figure is from an extracted layout. Rows marked "own" are the project's own rows. Random jitter is an estimate from ngspice .noise and simulated sensitivities, shaped by the loop model, not a noise transient.

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| lock_typical, lock_all: phase error over the last 20 of 70 cycles | at most 100 ps | 33.8 ps | 72.7 ps | 14.5 ps | loop | schematic |
| lock_start_error | at least 1000 ps | 1422.9 ps | 1401.3 ps | 1438.6 ps | loop | schematic |
| model_agreement: model against transistors after the step | at most 20% | 3.52 % | 5.60 % | 3.57 % | loop | model and schematic |
| power (power_all at ss, ff) | at most 12 mW | 6.437 mW | 5.275 mW | 7.722 mW | loop | schematic |
| monitor_pulse (own), widest up_mon or dn_mon pulse in the last 20 cycles | at most 5000 ps | 244.8 ps | 400.5 ps | 162.0 ps | loop | schematic |
| monitor_errors (own), cycles lock_detect's 5 ns window would mark | 0 | 0 | 0 | 0 | loop | schematic |
| loop_bandwidth_low, loop_bandwidth_high | 1 to 4 MHz | 2.537 MHz | 2.194 MHz | 2.795 MHz | model | model |
| loop_peaking | at most 3 dB | 1.77 dB | 1.54 dB | 2.13 dB | model | model |
| phase_margin | at least 50 deg | 61.1 deg | 63.0 deg | 58.3 deg | model | model |
| spread_depth_low, spread_depth_high | 0.45 to 0.55% | 0.5071 % | 0.5070 % | 0.5073 % | model | model |
| spread_profile_error | at most 0.05% | 0.0199 % | 0.0187 % | 0.0209 % | model | model |
| random_jitter (estimate from .noise and simulated sensitivities) | at most 15 ps | 9.02 ps | 11.37 ps | 8.46 ps | model | model |
| random_jitter_spread (stretch, estimate) | at most 70 ps | 88.2 ps | 71.5 ps | 102.1 ps | model | model |
| cold_start (stretch), on the blocks measured in the same run | at most 30 us | 27.80 us | 27.80 us | 27.80 us | model | model (RTL around the block models) |
| area_estimate (stretch), analog devices and the logic's cells | at most 0.05 mm2 | 0.0708 mm2 | 0.0708 mm2 | 0.0708 mm2 | model | device sizes and a yosys synthesis |
| vco_cover_low | at most 0.9 GHz | 0.6084 GHz | 0.4971 GHz | 0.8046 GHz | vco | schematic |
| vco_cover_high | at least 1.1 GHz | 1.6572 GHz | 1.3924 GHz | 2.0466 GHz | vco | schematic |
| vco_band_overlap | at least 25% | 1074.0 % | 782.6 % | 1273.1 % | vco | schematic |
| vco_band_step (own) | at most 4% | 3.22 % | 3.62 % | 3.04 % | vco | schematic |
| vco_loaded_low (own), 10 fF more on every ring node | at most 0.9 GHz | 0.5528 GHz | 0.4563 GHz | 0.7241 GHz | vco | schematic |
| vco_loaded_high (own), 10 fF more on every ring node | at least 1.1 GHz | 1.3522 GHz | 1.1474 GHz | 1.6534 GHz | vco | schematic |
| vco_gain (own), Kvco at the lock point | -0.75 to -0.35 GHz/V | -0.5843 GHz/V | -0.5203 GHz/V | -0.6200 GHz/V | vco | schematic |
| vco_drift (own), vctl margin after 165 C with the band fixed | at least 0 mV | 392.4 mV | 342.4 mV | 362.3 mV | vco_drift | schematic |
| supply_jitter (supply_jitter_all at tt, ff) | at most 20 ps | 10.65 ps | 13.17 ps | 9.36 ps | supply | schematic |
| duty_cycle (stretch) | 45 to 55% | 48.05 % | 49.37 % | 47.47 % | supply | schematic |
| ilfd_lock_low, ilfd_lock_high, at the corner and at -40 C and 125 C | at most 0.9, at least 1.1 GHz | below 0.45 to above 1.60 GHz at every temperature | the same | the same | ilfd | schematic |
| ilfd_drift_low, ilfd_drift_high (stretch) | at most 0.9, at least 1.1 GHz | below 0.45 to above 1.60 GHz | the same | the same | ilfd | schematic |
| ilfd_free_rate (own), at the searched trim code | 0.42 to 0.51 GHz | 0.4922 GHz (code 12) | 0.4988 GHz (code 10) | 0.4876 GHz (code 14) | ilfd | schematic |
| ilfd_trim_verify (own), verifying count accepted (59 to 65), at the corner and both temperature ends | 1 | 1 (63) | 1 (63) | 1 (62) | ilfd | schematic |
| ilfd_trim_step (own), largest trim step | at most 4 counts | 1.99 (2.12 at -40 C) | 1.40 (1.99 at -40 C) | 1.63 | ilfd | schematic |
| ilfd_trim_lowest (own), free rate at code 0 | at most 0.45 GHz | 0.2853 GHz | 0.3737 GHz | 0.2992 GHz | ilfd | schematic |
| ilfd_start (own), ring start from the enable edge | at most 320 ns | 68.3 ns (79.2 at -40 C) | 83.7 ns (90.6 at -40 C) | 65.2 ns | ilfd | schematic |
| ilfd_trim_rising (own), free rate rises with the code | 1 | 1 | 1 | 1 | ilfd | schematic |
| ilfd_running_gap (own), rate at the running input bias against the trimmed rate, at both temperature ends | at most 5% | 0.00 % | 0.00 % | 0.00 % | ilfd | schematic |
| ilfd_running_free (own), rate at the running input bias, at both temperature ends | 0.42 to 0.51 GHz | 0.4951 to 0.4980 GHz | 0.4957 to 0.4988 GHz | 0.4876 to 0.4967 GHz | ilfd | schematic |
| ilfd_quarter_low, ilfd_quarter_high (own), a quarter of the tap swing, trim held, both temperature ends | at most 0.9, at least 1.1 GHz | below 0.90 to above 1.10 GHz | the same | the same | ilfd | schematic |
| ilfd_boost_low, ilfd_boost_high (own) | at most 0.6, at least 1.6 GHz | below 0.45 to above 1.60 GHz | the same | the same | ilfd | schematic |
| ilfd_supply_low, ilfd_supply_high (own), vdda 5% each way with the trim held | at most 0.9, at least 1.1 GHz | below 0.90 to above 1.10 GHz | the same | the same | ilfd | schematic |
| ilfd_steer_low, ilfd_steer_high (own), at -40 C and 125 C | 10 to 90% | 64.1 to 65.4%; 23.6% | 75.5 to 77.2%; 29.3 to 29.4% | 52.1 to 53.0%; 18.1% | ilfd | schematic |
| mmd_fmax, through scl_to_cmos from the divide-by-2 | at least 0.8 GHz | 1.46 GHz | 1.02 GHz | above 1.68 GHz | mmd | schematic |
| mmd_input_duty (own) | 45 to 55% | 50.74 % | 50.53 % | 50.59 % | mmd | schematic |
| ref_spur | at most -35 dBc | -74.90 dBc | -71.77 dBc | -76.22 dBc | pump | schematic |
| pump_mismatch (own) | at most 5% | 0.114 % | 0.175 % | 0.136 % | pump | schematic |
| filter_leakage (own) | at most 1000 pA | 12.36 pA | 12.33 pA | 12.37 pA | pump | schematic |
| pfd_reset_hold (own), vctl moved with the detector held | at most 5 mV | 0.0000 mV | 0.0002 mV | 0.0000 mV | pfd_reset | schematic |
| trim_on_top (own), free rate from the ilfd bench's choice | at most 1 step | 0.131 steps | 0.115 steps | 0.331 steps | trim_top | schematic |
| trim_verify_on_top (own) | 1 | 1 | 1 | 1 | trim_top | schematic |
| scl_off_current (own) | at most 1 uA | 0.0017 uA | 0.0261 uA | 0.0016 uA | trim_top | schematic |
| out_off_current (own) | at most 1 uA | 0.0009 uA | 0.0158 uA | 0.0002 uA | trim_top | schematic |
| mmd_parked (own) | at most 0.1 V | 0.0000 V | 0.0000 V | 0.0000 V | trim_top | schematic |
| enable_runts (own) | 0 | 0 | 0 | 0 | trim_top | schematic |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | logic | RTL around the block models |
| logic_setup_slack, logic_hold_slack, logic_route_violations | | not run | | | flow | open (release 0.4) |

The ilfd and mmd searches stop at the ends of their spans (0.45 and 1.60 GHz for the divide-by-2, 1.68 GHz for the MMD), and the table gives a span end where the block still divides as "below" or "above". The mmd bench now drives the MMD through the divide-by-2, so its searches at tt and ss end where the divide-by-2 stops dividing (1.46 and 1.02 GHz), not at the MMD's own limit. Over five fixed-seed mismatch samples at each of tt, ss and ff, every sample calibrates with a verifying count of 62 or 63, the largest trim step is 2.38 counts (tt), code 0 runs at 0.224 to 0.398 GHz, the ring starts 66 to 77 ns after its enable, and the divide-by-2 divides from below 0.45 to above 1.60 GHz. Over five samples at tt: ref_spur -79.50 to -71.79 dBc and pump_mismatch 0.780 to 2.913%. The mismatch draws of the pump's samples differ from release 0.2, because the detector's two new cells come before the pump in the netlist.

The divider's calibration with the chip's timing (`make ilfd-sweep`, outside CI, runs/ilfd/calibration-sweep.md) calibrates 30 of 30 mismatch samples at tt, ss and ff, against 29, 18 and 25 on the release 0.2 divider with the same timing and verify rule. In three ss samples the ring still stops at code 0, which no search visits in those samples (signoff/pending, ilfd_ring_lowest_code).

The loop starts from a 1.5 ns step at the loop's own lock point and is judged over the last 20 of 70 reference cycles. It now runs as one transient, which measures the open loop's frequency, moves both filter capacitors by it and closes (runs/loop/run-time-release-0.3.md). The filter is R1 7.15 k, C1 47.6 pF and C2 1.7 pF, and the pump's reference is vref over ten units of R1, so Icp x R1 holds over process and temperature (runs/pump/reference.md). Both modes run the pump at pump = 2 (isel1 high, isel0 low, Icp 50 uA nominal), and the loop rows above are the model bench's at that setting. Settings 0 and 1 are not for use, because in the model bench at the crossings below both miss loop_peaking and setting 0 also misses phase_margin (runs/crossings/model.md). Setting 3 misses loop_bandwidth_high there at ff_high_passives. The monitor buffers on the detector moved the loop's static offset at ff from -6.1 to -16.4 ps, whose cause is not found yet (doc/failures/pfd-monitor-offset-ff.md). The cold start reads 27.80 us at every corner, because the logic's fixed count windows set it once the blocks are inside their ranges. It rose from 22.12 us with the 4 us band wait and the 5-bit search (runs/model/cold-start.md).

Every block's shortest bench was also run once at four crossings of process, supply, temperature and passives, outside CI, on the release 0.3 circuits (`make crossings`, runs/crossings/). The figures there are from the schematic, and the loop and jitter figures from the model fed by the schematic's block figures at each point.

| figure (row, limit) | ss_cold: ss, 1.71 V, -40 C, R and C high | ff_hot_low: ff, 1.71 V, 125 C, low | ss_low_passives: ss, 1.71 V, 125 C, low | ff_high_passives: ff, 1.89 V, -40 C, high | record |
|---|---|---|---|---|---|
| vco step_pct (vco_band_step, at most 4%) | 3.92 | 3.80 | 3.17 | 3.57 | runs/crossings/vco.md |
| vco kvco_ghz_per_v (vco_gain, -0.75 to -0.35) | -0.5113 | -0.6271 | -0.3897 | -0.8056, missed | runs/crossings/vco.md |
| vco cover_low / cover_high (GHz) | 0.500 / 1.395 | 0.792 / 1.952 | 0.882 / 1.815 | 0.480 / 1.656 | runs/crossings/vco.md |
| supply tie_pp_ps (supply_jitter, at most 20 ps) | 23.92, missed | 11.62 | 19.92 | 9.24 | runs/crossings/supply.md |
| model bw_mhz (1 to 4 MHz) | 2.102 | 2.795 | 1.787 | 3.574 | runs/crossings/model.md |
| model peaking_db (at most 3 dB) | 1.69 | 1.99 | 2.71 | 1.24 | runs/crossings/model.md |
| model pm_deg (at least 50 deg) | 62.4 | 59.3 | 54.9 | 61.3 | runs/crossings/model.md |
| model rj_ps (at most 15 ps, estimate) | 8.53 | 12.29 | 10.33 | 8.53 | runs/crossings/model.md |
| pump spur_dbc (ref_spur, at most -35 dBc) | -76.63 | -69.70 | -70.32 | -78.72 | runs/crossings/pump.md |
| pump mismatch_pct (at most 5%) | 0.214 | 0.488 | 0.206 | 0.275 | runs/crossings/pump.md |
| mmd fmax_ghz (at least 0.8 GHz), through the divide-by-2 | 1.24 | 1.02 | 1.24 | 1.24 | runs/crossings/mmd.md |
| ilfd, every row at 27 C and both temperature ends | met | met | free rate 0.5497 GHz and verify counts 73 and 70, missed | verify counts 57 and 54, quarter-swing high 1.00 GHz at 125 C, missed | runs/crossings/ilfd.md |
| trim_top rate_gap_steps (trim_on_top, at most 1) | 0.207 | 0.427 | 1.057, missed | 1.418, missed | runs/crossings/trim_top.md |
| trim_top runt_pulses (enable_runts, 0) | 0 | 0 | 0 | 0 | runs/crossings/trim_top.md |

Three groups of rows are missed there, and all stand in signoff/pending under crossings. The divide-by-2's 5-bit trim spans a current ratio of 2.8, but the passive crossings need about 4.1, so at ss with low passives even code 0 runs above the target and at ff with high passives code 31 stays below it, and calibration fails at both (doc/failures/ilfd-trim-range-5bit.md). A wider DAC is the next design. Kvco at ff with high passives is 7% over its range, because the VCO's fixed load current follows the resistor corner while its control device does not (doc/failures/vco-gain-passives.md). The supply-ripple TIE at ss and -40 C is 23.9 ps, most of it the ring's own rate sensitivity and the replica amplifier's late correction through vbn (doc/failures/vco-replica-loop-ripple.md). Both VCO rows are repaired with the VCO's replan in release 0.4.

Still open in signoff/pending: the drawn divider with its fault and the repairs that come with it (release 0.3, second part: W4, W9), the flow rows, registers, modes, clk_out gate and datasheet (release 0.4: W7, W11), the crossing misses above, the divide-by-2's ring at code 0 in three of the 30 ss sweep samples (three recorded attempts, runs/ilfd/ring-code0-attempts.md), the CI budget, the lock window's gate-level check, and the stretch rows' spread-on jitter and area, which are printed but missed.

![Lock transient at tt](doc/lock_tt.png) ![VCO tuning curves at tt](doc/tuning_tt.png) ![Phase noise by source at tt](doc/phase_noise_tt.png)

The three plots are drawn from the run folders of the clean-clone CI run of commit f81cbbe at tt: doc/lock_tt.png from the loop bench (schematic) by benches/plot_lock.py, doc/tuning_tt.png from the vco bench (schematic, three control points a band) by benches/plot_tuning.py, and doc/phase_noise_tt.png from the model bench by benches/plot_phase_noise.py (model estimate from .noise and simulated sensitivities).

## Running it

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with ngspice, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stay open, `signoff run` ends `SIGNOFF OPEN` and the open items are those in signoff/pending.

| command | what it does |
|---|---|
| `make lock` | the main job: the whole transistor loop at tt, from the codes the start-up searches pick, and its plot doc/lock_tt.png |
| `make test` | the tests: the measurement tests, the RTL tests, `signoff run signoff/hazel.toml`, and the open items |
| `make cpu-record` | the CPU time of every run of the last `signoff run`, from the runs' own logs |
| `make corner-table` | the logic bench's block tables (tests/cases/model_corners.txt, model_divider.txt) from the last whole `signoff run` |
| `make ilfd-sweep` | outside CI: the divider's calibration with the chip's timing over 30 mismatch samples at tt, ss and ff (runs/ilfd/calibration-sweep.md) |
| `make crossings` | outside CI: every block's shortest bench at the four crossings of process, supply, temperature and passives (runs/crossings/) |

`make bench BENCH=vco CORNER=ss` runs one bench at one corner, `make plots` remakes the committed plots (doc/tuning_tt.png, doc/lock_tt.png), and `make loop-behavioural` runs the loop with a behavioural oscillator and divider around the transistor detector, pump and filter. `bash tests/rtl/logic.sh` runs the logic bench and the reset test alone. The Python packages (numpy, scipy, matplotlib) are installed by `make venv` into build/venv, which every bench and test uses. CI (.ci/run) installs a missing tool from Debian's packages, checks that every tool is there (signoff and the kit come with the machine) and runs `make test`.

## Blocks

Each leaf is one hand-written SPICE subcircuit in circuits/. The parents vco, mmd and hazel_pll only instantiate leaves and kit cells. Supplies are vdda (analog), vddd (divider, logic and output buffer) and vss, all at 1.8 V. Control inputs are CMOS levels and active high.

| cell | ports, in order | notes |
|---|---|---|
| beta_bias | en iref_cp iref_vco iref_ilfd vref vdda vss | iref_vco and iref_ilfd sink 10 uA (PTAT); iref_cp sinks vref over eleven units of R1's resistor, so Icp x R1 holds; vref about 0.70 V, flat over temperature |
| pfd | ref div rst up upb dn dnb up_mon dn_mon vdda vss | two sky130_fd_sc_hd__dfrtp_1 with a delayed reset; rst clears and holds both; up_mon and dn_mon are buf_1 copies off the flip-flops for lock_detect |
| charge_pump | up upb dn dnb en isel0 isel1 iref vctl vdda vss | up sinks Icp from vctl; Icp = 12.5 uA x (2 + isel0 + 2 isel1) |
| loop_filter | vctl preset vmid vdda vss | R1 7.15 k, C1 47.6 pF, C2 1.7 pF to vdda; preset ties vctl to vmid = vdda/2 |
| vco_cell | inp inn outp outn vctl vbp_fix vbn vcasc band0 band1 band2 band3 band4 vdda vss | band code 0 is the fastest |
| vco_replica | vctl en iref vbn vbp_fix vcasc vdda vss | swing, load and cascode bias, one for the three stages |
| vco | vctl en band0 band1 band2 band3 band4 iref outp outn vdda vss | parent; outp/outn is the tap stage; en low stops it with outp = outn |
| diff_to_cmos | inp inn en out vdda vss | at the VCO output; en low cuts its tail and parks out high |
| ilfd_core | inp inn outp outn vtail vdda vss | SCL master-slave flip-flop in negative feedback; its clock pair is driven through 52 fF MIM capacitors onto a gate bias at vdda, the same whether the VCO runs or is stopped |
| ilfd_bias | en trim0 trim1 trim2 trim3 trim4 boost iref vref vtail vdda vss | 5-bit linear trim DAC, 68 units and 4 a step; a higher trim code runs the divider faster |
| scl_to_cmos | inp inn en out vdda vss | NMOS input, after the ILFD; en low cuts its tail and parks out low |
| mmd_cell | fin mod_in p fout mod_out vddd vss | TSPC 2/3 cell |
| mmd | fin p_next0 p_next1 p_next2 run div vddd vss | parent; M = 8 + p, p retimed by cell 0's mod_out; run low holds it still |
| hazel_pll | ref_clk bias_en vco_en ilfd_en scl_en out_en pfd_rst cp_en preset isel0 isel1 band0..band4 trim0..trim4 boost p_next0..p_next2 mmd_run clk_out div_clk up_mon dn_mon vctl vdda vddd vss | parent, with the output clkinv_16; one enable a block, driven by hazel_logic |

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

The start-up logic (rtl/, top module hazel_logic) is described in doc/logic.md, with its sequence, the search rules and the lock-detect rules. Its bench (tests/rtl/logic_tb.sv) closes the loops around real-number SystemVerilog block models (model/*.sv) whose parameters by corner are in tests/cases/model_corners.txt and tests/cases/model_divider.txt, written by benches/corner_table.py from a whole signoff run (`make corner-table`), and prints logic.failures. An Icarus test of the whole logic through reset prints logic.reset_unknown.

The loop model (model/*.py) takes Icp, Kvco and the filter's R1, C1 and C2 from short block simulations at the corner (benches/blocks.py), and gives the closed-loop bandwidth, peaking and phase margin with the detector's half-period sampling lag. Spread depth and profile error come from the spread RTL's moduli run through the model's time-domain loop and a 1 MHz measurement low-pass. The noise budget (model/noise.py) takes each bias node of the VCO and beta_bias (vbn with vbp_fix jointly), the ring's own devices, the pump and R1 from ngspice .noise at the VCO's operating point, with sensitivities from small steps on each bias node and the ring's impulse sensitivity from charge kicks in one transient, shapes them by the loop and integrates 10 kHz to 25 MHz (model.rj_ps, an estimate). The loop bench takes the same block measurements and compares the model's step response, started from the transistor run's own phase and frequency error, with the transistors' phase error at each reference edge (loop.agree_pct).

## Layout of the repository

circuits/ holds the subcircuits, benches/ the ngspice benches and their Python scripts, rtl/ the logic, model/ the real-number block models and the Python loop model, signoff/ the configuration with the copied lock and the pending list, tests/ the project's own tests (tests/cases/ for inputs we wrote, tests/faults/ for the planted faults), doc/ the design review, the logic note, failure notes and plots, runs/ the records of attempts that figures cite.
