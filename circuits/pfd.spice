.subckt pfd ref div rst up upb dn dnb up_mon dn_mon vdda vss

* FLIP-FLOPS
Xffup ref vdda clear vss vss vdda vdda qup sky130_fd_sc_hd__dfrtp_1 $ kit flip-flop
Xffdn div vdda clear vss vss vdda vdda qdn sky130_fd_sc_hd__dfrtp_1 $ kit flip-flop

* RESET
* Both outputs high for the nand2, three inverters and the nor2 before the flip-flops clear,
* so the pump never sees a dead zone. rst holds both clear.
Xboth qup qdn vss vss vdda vdda both_b sky130_fd_sc_hd__nand2_1 $ minimum
Xdly1 both_b vss vss vdda vdda dly1 sky130_fd_sc_hd__inv_1 $ inv_1 stages set the 150 to 300 ps reset
Xdly2 dly1 vss vss vdda vdda dly2 sky130_fd_sc_hd__inv_1
Xdly3 dly2 vss vss vdda vdda dly3 sky130_fd_sc_hd__inv_1
Xclr dly3 rst vss vss vdda vdda clear sky130_fd_sc_hd__nor2_1 $ drives both RESET_B pins

* UP OUTPUTS
* The up pair starts conducting when upb leaves vdda and stops when up leaves vdda, so its
* window is the q-fall delay to up less the q-rise delay to upb. Both paths are inverters only,
* because a pass gate here does not track inv_1's rising edge over the corners.
Xupa qup vss vss vdda vdda upa sky130_fd_sc_hd__inv_1 $ inv_1 into inv_2
Xupo upa vss vss vdda vdda up sky130_fd_sc_hd__inv_2 $ inv_2 drives the pump switch gate
Xupd qup vss vss vdda vdda upd sky130_fd_sc_hd__inv_1 $ as Xupa
Xupe upd vss vss vdda vdda upc sky130_fd_sc_hd__inv_1 $ as Xupa, so upc rises with the same edge as upa
Xupbo upc vss vss vdda vdda upb sky130_fd_sc_hd__inv_2 $ as Xupo

* DOWN OUTPUTS
* The down pair starts conducting with dn (pass gate path) and stops with dnb (inverter path).
* With dnb on the pass gate, the difference between the two paths counted twice in the offset,
* with opposite signs on the two sides.
Xdni qdn vss vss vdda vdda qdnb sky130_fd_sc_hd__inv_1 $ as Xupa
Xdna qdnb vss vss vdda vdda dna sky130_fd_sc_hd__inv_1 $ as Xupa
Xdnbo dna vss vss vdda vdda dnb sky130_fd_sc_hd__inv_2 $ as Xupo
Xdngn qdn vdda dnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate, about one inv_1 delay
Xdngp qdn vss dnc vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdnci dnc vss vss vdda vdda dnd sky130_fd_sc_hd__inv_1 $ as Xupa
Xdno dnd vss vss vdda vdda dn sky130_fd_sc_hd__inv_2 $ as Xupo

* MONITOR OUTPUTS
* The lock detector's copies are taken from the flip-flops, not from up and dn, because the
* pump pair's balance was set with the pump switches alone on the inv_2 outputs. Both buffers
* load qup and qdn alike.
Xupm qup vss vss vdda vdda up_mon sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives the logic's three input pins and the wire
Xdnm qdn vss vss vdda vdda dn_mon sky130_fd_sc_hd__buf_1 $ as Xupm

Cw_up up vss 1f $ wire estimate inside the block
Cw_upb upb vss 1f $ wire estimate inside the block
Cw_dn dn vss 1f $ wire estimate inside the block
Cw_dnb dnb vss 1f $ wire estimate inside the block
Cw_up_mon up_mon vss 1f $ wire estimate inside the block
Cw_dn_mon dn_mon vss 1f $ wire estimate inside the block

.ends
