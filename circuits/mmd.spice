.subckt mmd fin p_next0 p_next1 p_next2 run div vddd vss

* div is the buffered mod_out of cell 0. It rises once per M input cycles and stays high for
* one input cycle (2 ns at 0.5 GHz). The modulus registers take p_next on the rising edge of
* the unbuffered mod_out, and cells 0, 1 and 2 read p at least one, two and four input cycles
* later. Cell 0's swallow path (end-of-cycle register, mod_out, swallow gate) has one input
* cycle and sets the highest input frequency.

* RUN GATE
* With run low the divider finishes its cycle and the gate closes after the next rising edge
* of mod_out, at most 16 input cycles later. It then stops in the same state every time, with
* div high, and holds it (2 us checked at ss, 125 C). After run rises the next div rising edge
* comes on the M-th input edge after the one that samples run.
Xgate mod0 armed_b run_s vss vss vddd vddd gate sky130_fd_sc_hd__o21bai_1  $ gate = run_s | (!mod0 & !armed_b)
Xclock fin gate vss vss vddd vddd fin_gated sky130_fd_sc_hd__dlclkp_1  $ latch on fin low, so no runt pulse

* RETIMING
* run comes from ref_clk and can change just before an input edge, inside the clock gate's
* setup. Both of the gate's inputs from run are taken on the input's rising edge, as mod0 is, so
* the gate only moves while its latch is shut.
Xrun_s fin run armed vss vss vddd vddd run_s sky130_fd_sc_hd__dfrtp_1
Xarmed_s fin vss armed vss vss vddd vddd armed_b sky130_fd_sc_hd__dfstp_1  $ low one input edge after armed rises

* ARMING
* The cells can power up anywhere in their cycle, and the divide-by-2's first swings are runts, so
* the finishing path is only armed by run. armed is pulled up while run is high and falls through
* Xrarm into run when run falls, which leaves the finish path open for about 200 ns, several
* times the 46 ns a cycle can take. At power-up and after a long stop armed sits at 0 V, which
* holds both retiming flops and closes the gate whatever state the cells are in, until run rises.
* The cells are not parked then, so the first div periods after the first rise of run can be
* short. The logic stops the MMD before every count and before the loop closes, so none of them
* is used.
Xrun_b run vss vss vddd vddd run_b sky130_fd_sc_hd__inv_1
Xarm armed run_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ charges Xcarm within a few ns
Xrarm armed run vss sky130_fd_pr__res_xhigh_po w=0.35 l=136  $ 1 MOhm, no static current in either run state
Xcarm armed vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.3 pF to vss, so armed starts at 0 V with the supply

* 2/3 CELLS
Xcell0 fin_gated mod1 p0 f1 mod0 vddd vss mmd_cell
Xcell1 f1 mod2 p1 f2 mod1 vddd vss mmd_cell
Xcell2 f2 vddd p2 f3 mod2 vddd vss mmd_cell

* MODULUS REGISTERS
Xreg0 mod0 p_next0 vss vss vddd vddd p0 sky130_fd_sc_hd__dfxtp_1
Xreg1 mod0 p_next1 vss vss vddd vddd p1 sky130_fd_sc_hd__dfxtp_1
Xreg2 mod0 p_next2 vss vss vddd vddd p2 sky130_fd_sc_hd__dfxtp_1

* OUTPUT BUFFER
Xbuf mod0 vss vss vddd vddd div sky130_fd_sc_hd__clkbuf_4  $ 50 ps edges into two detector clock pins and the route

* WIRES
Cw_mod0 mod0 vss 4f  $ wire estimate, fans out to five pins
Cw_fin fin_gated vss 2f  $ wire estimate
Cw_div div vss 10f  $ wire estimate, route to the detector
.ends mmd
