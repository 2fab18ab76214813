.subckt ilfd_bias en trim0 trim1 trim2 trim3 boost iref vref vtail vdda vss

* The output diode is one eighth of a core latch tail. Its current is
*   I = 19 U + trim DAC + 8 U boost - I(Xpair_rep),   U = iref / 16,
* where the pair steers up to 20 U away from the output as the replica gate voltage rises above
* vref. The replica is a PMOS diode at a constant current, because the PMOS loads set the ring's
* rate: cold or slow PMOS lower vrep and the divider gets more current.

* CONTROL INVERTERS
Xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum inverter
Xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtrim0_p trim0_b trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtrim0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtrim1_p trim1_b trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtrim1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtrim2_p trim2_b trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtrim2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtrim3_p trim3_b trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtrim3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xboost_p boost_b boost vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xboost_n boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE MIRROR
* iref is sunk by beta_bias, 16 units of 0.625 uA at typical.
Xref iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ U = 0.625 uA at typical
Xref_off iref en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size: only holds the gates at vdda
Xsink_src nsink iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 U into the NMOS reference
Xsink_ref nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REPLICA
* 5 uA in a wide PMOS diode puts vrep about 40 mV above vref at 27 C, moving +1.4 mV/K.
Xrep vrep vrep vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide and long: vrep near vref at 5 uA, small mismatch
Xrep_sink vrep nsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA

* COMPARISON PAIR
* Low-threshold devices in weak inversion leave the 12.5 uA tail 0.1 V of headroom at ss and -40 C.
Xpair_tail pair nsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 12.5 uA, so up to 20 U is steered
Xpair_rep vtail vrep pair vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide lvt pair in weak inversion, for headroom under vref
Xpair_ref vdda vref pair vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CENTRE CURRENT
Xbase vtail iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=19 m=19 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 19 U: trim code 8 near 0.5 GHz at tt

* TRIM DAC
* Binary weighted, trim0 the least significant bit; each set bit switches its units onto vtail.
* The 2 U step is sized for the process and temperature spread together with mismatch in the core.
Xdac0 dac0 iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 U a step, about 9% of the output at tt
Xdac0_sw vtail trim0_b dac0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum length switch on the drain side of its source
Xdac1 dac1 iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac1_sw vtail trim1_b dac1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdac2 dac2 iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac2_sw vtail trim2_b dac2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdac3 dac3 iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac3_sw vtail trim3_b dac3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BOOST
Xboost boost_src iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8 U
Xboost_sw vtail boost_b boost_src vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* OUTPUT
Xout vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one eighth of a latch tail: the core draws 17 times this current
Xout_off vtail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size: only holds vtail at vss

* WIRES
Cw_vtail vtail vss 10f  $ wire estimate, to the two core tails
Cw_iref iref vss 5f  $ wire estimate, mirror gate line
.ends ilfd_bias
