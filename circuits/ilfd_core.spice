.subckt ilfd_core inp inn outp outn vtail vdda vss

* With inp = inn the two latches form a two-stage ring. Its rate is set by the output capacitance
* and the load conductance, and the load gates follow the tail current through a PMOS diode, so a
* larger tail current runs the ring faster.

* LOAD BIAS
* Half a latch tail into a PMOS diode, which sets the gate drive of every load. Four tail units
* and four narrow diodes give the diode four times the area of one minimum device for matching.
Xbias_n vbp vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four tail units, so the load bias tracks the tails
Xbias_p vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ narrowest PMOS per unit: loads 9.5x wider give about 0.4 V of swing at tt

* MASTER LATCH
* Tracks the inverted slave output while inp is high, holds while inn is high.
Xm_tail m_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8 units of 1 um2 each for matching: about 0.11 mA a latch at tt
Xm_ck m_track inp m_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ steers the tail with the smallest 0.44 V tap swing
Xm_ckb m_hold inn m_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm_dp mn outn m_track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the latch pair
Xm_dn mp outp m_track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch pair twice the data pair: the ring needs its regeneration to start at 125 C
Xm_lp mn mp m_hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm_ln mp mn m_hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm_rp mp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ see Xbias_p
Xm_rn mn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SLAVE LATCH
Xs_tail s_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs_ck s_track inn s_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs_ckb s_hold inp s_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs_dp outn mp s_track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs_dn outp mn s_track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs_lp outn outp s_hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs_ln outp outn s_hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs_rp outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs_rn outn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TIMING CAPACITORS
* 32 fF on each latch output, so the free-running rate depends less on device and wiring
* capacitance.
Xm_cp mp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xm_cn mn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xs_cp outp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xs_cn outn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* WIRES
Cw_mp mp vss 2f  $ wire estimate, master to slave
Cw_mn mn vss 2f  $ wire estimate
Cw_outp outp vss 2f  $ wire estimate, to the master input and the converter
Cw_outn outn vss 2f  $ wire estimate
Cw_vbp vbp vss 2f  $ wire estimate
.ends ilfd_core
