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

The figures of every row at tt, ss and ff come from the CI run of `make test` (schematic); the table is filled from that run's report.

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
