.subckt ilfd_core inp inn outp outn vtail vdda vss

* With inp = inn the two latches form a two-stage ring. Its rate is set by the output capacitance
* and the load conductance, and the load gates follow the tail current through a PMOS diode, so a
* larger tail current runs the ring faster.

* INPUT COUPLING
* The clock pair's gates are held at vdda through 100 kOhm and the taps are coupled in through
* MIM, so the stopped VCO (taps at vdda) and the running one (taps near 1.42 V) leave the ring
* the same bias, and the rate the trim search sets is the rate the divider has in lock.
Xcc_p gate_p inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 52 fF, about eight times the two gates it drives; bottom plate (c1) on the tap
Xcc_n gate_n inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrb_p vdda gate_p vss sky130_fd_pr__res_high_po w=0.35 l=108  $ 100 kOhm, a 30 MHz high-pass corner and 5 ns to settle after the VCO stops
Xrb_n vdda gate_n vss sky130_fd_pr__res_high_po w=0.35 l=108

* LOAD BIAS
* Half a latch tail into a PMOS diode, which sets the gate drive of every load. Four tail units
* and four narrow diodes give the diode four times the area of one minimum device for matching.
Xbias_n vbp vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four tail units, so the load bias tracks the tails
Xbias_p vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ narrowest PMOS per unit: loads 9.5x wider give about 0.4 V of swing at tt

* MASTER LATCH
* Tracks the inverted slave output while inp is high, holds while inn is high.
Xm_tail m_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8 units of 1 um2 each for matching: about 0.11 mA a latch at tt
Xm_ck m_track gate_p m_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ steers the tail with a quarter of the VCO's tap swing
Xm_ckb m_hold gate_n m_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm_dp mn outn m_track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the latch pair
Xm_dn mp outp m_track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch pair three times the data pair: at ss and 125 C the ring keeps running down to 20 uA,
* an eighth of the lowest code, where the 4 um pair stopped at 0.33 GHz
Xm_lp mn mp m_hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xm_ln mp mn m_hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xm_rp mp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ see Xbias_p
Xm_rn mn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SLAVE LATCH
Xs_tail s_tail vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs_ck s_track gate_n s_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs_ckb s_hold gate_p s_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs_dp outn mp s_track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs_dn outp mn s_track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs_lp outn outp s_hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xs_ln outp outn s_hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xs_rp outp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs_rn outn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TIMING CAPACITORS
* 25 fF on each latch output, so the free-running rate depends less on device and wiring
* capacitance. They were cut from 32 fF when the latch pair grew, to keep the rate per current.
Xm_cp mp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xm_cn mn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xs_cp outp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xs_cn outn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* WIRES
Cw_mp mp vss 2f  $ wire estimate, master to slave
Cw_mn mn vss 2f  $ wire estimate
Cw_outp outp vss 2f  $ wire estimate, to the master input and the converter
Cw_outn outn vss 2f  $ wire estimate
Cw_vbp vbp vss 2f  $ wire estimate
Cw_gate_p gate_p vss 2f  $ wire estimate, to both latches
Cw_gate_n gate_n vss 2f  $ wire estimate
.ends ilfd_core
