.subckt vco vctl en band0 band1 band2 band3 band4 iref outp outn vdda vss

* BIAS
xreplica vctl en iref vbn vbp_fix vcasc vdda vss vco_replica

* RING
* Stage 3 is the tap. The crossing from stage 3 back to stage 1 gives the odd inversion. Stages 2
* and 3 hold band bit 0 off, so the LSB is switched on stage 1 alone (vco_cell, band capacitors).
xstage1 outn outp ring1p ring1n vctl vbp_fix vbn vcasc band0 band1 band2 band3 band4 vdda vss vco_cell
xstage2 ring1p ring1n ring2p ring2n vctl vbp_fix vbn vcasc vss band1 band2 band3 band4 vdda vss vco_cell
xstage3 ring2p ring2n outp outn vctl vbp_fix vbn vcasc vss band1 band2 band3 band4 vdda vss vco_cell

* DUMMY LOADS
* Kit devices rather than copies of the load cells, because two copies of ilfd_core and
* diff_to_cmos would draw about 0.6 mA more. Each ring node gets the two divider clock gates, the
* converter's low-threshold input gate and a MIM plate for the 6 fF tap wire. The NMOS gates sit
* in inversion as the real ones do. Not yet checked by comparing stage delays.
Xd1p_a vss ring1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd1p_b vss ring1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd1p_n vss ring1p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xd1p_w ring1p vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xd1n_a vss ring1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd1n_b vss ring1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd1n_n vss ring1n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xd1n_w ring1n vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xd2p_a vss ring2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2p_b vss ring2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2p_n vss ring2p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xd2p_w ring2p vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xd2n_a vss ring2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2n_b vss ring2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2n_n vss ring2n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xd2n_w ring2n vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* WIRE ESTIMATES
Cw_ring1p ring1p vss 2f $ wire estimate, stage to stage
Cw_ring1n ring1n vss 2f $ wire estimate
Cw_ring2p ring2p vss 2f $ wire estimate
Cw_ring2n ring2n vss 2f $ wire estimate
Cw_outp outp vss 2f $ wire estimate
Cw_outn outn vss 2f $ wire estimate
Cw_vbn vbn vss 5f $ wire estimate, along the three stages
Cw_vbp_fix vbp_fix vss 5f $ wire estimate
Cw_vcasc vcasc vss 5f $ wire estimate

.ends
