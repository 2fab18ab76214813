.subckt ilfd_bias en trim0 trim1 trim2 trim3 trim4 boost iref vref vtail vdda vss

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
Xtrim4_p trim4_b trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtrim4_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xboost_p boost_b boost vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xboost_n boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE MIRROR
* iref is sunk by beta_bias, 16 units of 0.625 uA (U) at typical.
Xref iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ U = 0.625 uA at typical
Xref_off iref en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size: only holds the gates at vdda

* REPLICA
* The replica is a PMOS of the core's load length with its gate and drain on vss and its well on
* its source, so vrep is the load's source-gate voltage referred to ground, like vref. At 8 U it
* sits 20 mV under vref at tt and 27 C and falls about 2 mV/K.
Xrep_src vrep iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8 U
Xrep vss vss vrep vrep sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load length, 1.2 um2 of gate for matching

* COMPARISON PAIR
* Each side has its own 4 U source and the resistor between the sources sets the gain, so the
* share of the 8 U that reaches steer follows vrep - vref nearly linearly over about 0.7 V. That
* covers -40 to 125 C at every corner with the supply 5% either way.
Xtail_a srca iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 U
Xtail_b srcb iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdegen srca srcb vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 100 kOhm: the same trim code at -40, 27 and 125 C at tt
Xpair_ref steer vref srca srca sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low threshold, wide and short, wells on the sources: leaves the 4 U sources their headroom at ss, -40 C, 1.62 V
Xpair_rep vss vrep srcb srcb sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* UNIT CURRENT
* steer carries 1 U plus the pair's share, so the unit that every trim branch copies grows as
* the loads get slower or colder. The branch units are small and the gate line is pulled down by
* eight times steer, because with 1 um2 units fed by steer alone the line took 250 ns to settle
* after en and held the ring back past the sequencer's 320 ns wait at ss and 125 C.
Xfix steer iref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 U keeps the unit alive with the pair fully steered
Xsum steer steer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 um2, so steer settles within 40 ns of en
Xsum_out punit steer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit punit punit vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=20 m=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 20 units share the line's current
Xunit_off punit en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size: only holds the gates at vdda

* CENTRE CURRENT
Xbase vtail punit vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=68 m=68 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 68 units: code 0 under 0.40 GHz at ss and 125 C

* TRIM DAC
* Binary weighted, trim0 the least significant bit, 4 units a step and no multiplying segment, so
* the current rises by the same amount at every code and no carry can make the rate fall. The
* relative step is largest at code 0 (6% of the current, under 4% of the rate).
Xdac0 dac0 punit vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac0_sw vtail trim0_b dac0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum length switch on the drain side of its source
Xdac1 dac1 punit vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac1_sw vtail trim1_b dac1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdac2 dac2 punit vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=16 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac2_sw vtail trim2_b dac2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdac3 dac3 punit vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=32 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac3_sw vtail trim3_b dac3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdac4 dac4 punit vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=64 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac4_sw vtail trim4_b dac4 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.74 ps=3.74  $ twice the others, for the drop at 64 units

* BOOST
Xboost boost_src punit vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 mult=24 m=24 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 24 units
Xboost_sw vtail boost_b boost_src vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* OUTPUT
Xout vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two core tail units, a quarter of a latch tail
Xout_off vtail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size: only holds vtail at vss

* WIRES
Cw_vtail vtail vss 10f  $ wire estimate, to the two core tails
Cw_iref iref vss 5f  $ wire estimate, mirror gate line
Cw_punit punit vss 5f  $ wire estimate, branch gate line
.ends ilfd_bias
