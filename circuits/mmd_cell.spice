* TSPC 2/3 divider cell after C. S. Vaucher et al., "A family of low-power truly modular
* programmable dividers in standard 0.35-um CMOS technology", IEEE JSSC 35(7), 2000.
.subckt mmd_cell fin mod_in p fout mod_out vddd vss

* Two TSPC registers on the rising edge of fin, each with a clocked NAND as its first stage:
*   qb <= NAND(qb, swallow_b), fout = !qb
*   eb <= NAND(mod_in, fout), mod_out = !eb
*   swallow_b = NAND(mod_out, p)
* fout toggles every fin cycle, except that one extra cycle low is taken when mod_out and p
* are both high. mod_out is high for one fin cycle in each output cycle that mod_in allows.
* Stage 3 floats while fin is low, so a weak keeper holds each register when fin is stopped.

* SWALLOW GATE
Xswp1 swallow_b mod_out vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ settles within one fin cycle of mod_out or p
Xswp2 swallow_b p vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xswn1 swallow_b mod_out swn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack of two
Xswn2 swn p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PRESCALER REGISTER
Xpa1 pa_top qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ 1.5x: in series with the clock pfet
Xpa2 pa_top swallow_b vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xpa3 pa fin pa_top vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xpa4 pa qb pa_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x min: stack of two
Xpa5 pa_mid swallow_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpb1 pb fin vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ precharge within half a 1.6 GHz cycle
Xpb2 pb pa pb_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpb3 pb_mid fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpc1 qb pb vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ drives the output inverter, keeper and stage 1
Xpc2 qb fin pc_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpc3 pc_mid pb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpk1 qb fout vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, a few uA against 100 uA of stage drive
Xpk2 qb fout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpo1 fout qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ next cell's four clock gates and this cell's end-of-cycle register
Xpo2 fout qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* END-OF-CYCLE REGISTER
Xea1 ea_top mod_in vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ as the prescaler register
Xea2 ea_top fout vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xea3 ea fin ea_top vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xea4 ea mod_in ea_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xea5 ea_mid fout vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xeb1 eb2 fin vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xeb2 eb2 ea eb_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xeb3 eb_mid fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xec1 eb eb2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xec2 eb fin ec_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xec3 ec_mid eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xek1 eb mod_out vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper
Xek2 eb mod_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xeo1 mod_out eb vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ 3x: in cell 0 it clocks the p registers and drives the run gate and div buffer
Xeo2 mod_out eb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* WIRES
Cw_fout fout vss 2f  $ wire estimate
Cw_mod_out mod_out vss 2f  $ wire estimate
Cw_qb qb vss 0.5f  $ wire estimate
Cw_eb eb vss 0.5f  $ wire estimate
.ends mmd_cell
