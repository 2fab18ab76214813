.subckt vco_cell inp inn outp outn vctl vbp_fix vbn vcasc band0 band1 band2 band3 band4 vdda vss

* DIFFERENTIAL PAIR
* Minimum length on the pair and loads: at twice minimum the gate load cost the fast end of the
* bank about 20%, and the PMOS threshold rose to 0.93 V. Low-threshold and wide, so the tail node
* sits high enough to leave the cascode below it saturated. The pair, tail and loads were widened
* by a quarter together for the fast end, because the dummy loads and the wire do not grow with them.
Xinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* CASCODED TAIL
* The ring's common mode follows vdda, and so does the tail node. A plain tail sat near triode at
* 0.3 V, so its current followed the supply, and the ring's rate with it. The cascode holds the
* current source's drain still. The drain fingers of Xcas share diffusions, to keep the tail
* node's junction to vss small: capacitance there draws a current proportional to dV/dt of the
* supply, which the capacitor to vdda below opposes.
Xcas tail vcasc mid vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 mult=10 m=10 ad=1.595 as=1.595 pd=11.29 ps=11.29 $ low Vdsat with 0.3 V across it at ss
Xtail mid vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 mult=15 m=15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 0.26 mA with about 0.2 V across it
Xctail vdda tail vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.4 pF to vdda, an ac ground at twice the ring rate

* CASCODE DECOUPLING
* vcasc comes from the replica and is shared by the stages. Each stage keeps its own 3 pF, because
* Xcas couples the tail node's swing at twice the ring rate into vcasc.
Xcbc vss vcasc vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3 pF

* CONTROL LEVEL SHIFT
* The PMOS threshold is close to vdda/2, so a load gate on vctl itself sits in weak inversion near
* vmid and the gain collapses. The follower moves vctl down by one NMOS Vgs, and Vtn and |Vtp|
* then largely cancel over process and temperature. Its body is tied to its source, in an isolated
* p-well in deep n-well: with the body on vss the shift followed vctl at only 0.85 and the loads
* saw part of the supply ripple.
Xfollow vdda vctl shift shift sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs keeps the low end of the pump range
Xsinkc shift vcasc smid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink smid vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=12 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/14 of the tail

* SYMMETRIC LOADS
* Diode plus biased device of about equal width; a ninth of the biased width is on the shifted
* control, which gives about -0.6 GHz/V at the lock point.
Xdiodep outp outp vdda vdda sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.943 as=0.943 pd=7.08 ps=7.08
Xfixp outp vbp_fix vdda vdda sky130_fd_pr__pfet_01v8 w=2.44 l=0.15 ad=0.708 as=0.708 pd=5.46 ps=5.46
Xctlp outp shift vdda vdda sky130_fd_pr__pfet_01v8 w=0.625 l=0.15 ad=0.181 as=0.181 pd=1.83 ps=1.83
Xdioden outn outn vdda vdda sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.943 as=0.943 pd=7.08 ps=7.08
Xfixn outn vbp_fix vdda vdda sky130_fd_pr__pfet_01v8 w=2.44 l=0.15 ad=0.708 as=0.708 pd=5.46 ps=5.46
Xctln outn shift vdda vdda sky130_fd_pr__pfet_01v8 w=0.625 l=0.15 ad=0.181 as=0.181 pd=1.83 ps=1.83

* BAND CAPACITORS
* Every bit is made of MIM plates, so the bit weights keep their ratios over the capacitor corners.
* An NMOS gate capacitor as bit 0 weighed half of bit 1 at ss but more than bit 1 at ff. With its
* switch off a plate is tied to its ring node by a minimum PMOS. A floating plate charged up through
* the switch's junction for microseconds after each start, and the rate drifted with it. Each tie
* adds its junction and gate to the off state of its bit. Its gate counts only while the ring node
* is above |Vtp|, so a tie weighs less at -40 C, where |Vtp| is higher and the swing reaches down to
* 0.4 V. The plates of bits 1 and 2 are drawn a little larger to make up for their ties, sized
* between the two temperature ends.
* The smallest plate is too large for the LSB, so only stage 1 switches bit 0 (vco.spice holds it
* off in stages 2 and 3) and its plate is one and a half times bit 1's. For its weight it then has
* two thirds of bit 1's ties rather than four times as many, and it tracks bit 1 over temperature.
* Two plates in series with a tie on each node, on every stage, weighed 0.61 of bit 1 at ss and
* -40 C against 0.50 at 125 C.
Xcp0 outp bp0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ on two ring nodes of six, half of bit 1
Xcp1 outp bp1 sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.14
Xcp2 outp bp2 sky130_fd_pr__cap_mim_m3_1 w=1.105 l=1.105 mult=2 m=2
Xcp3 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=1.085 l=1.085 mult=4 m=4
Xcp4 outp bp4 sky130_fd_pr__cap_mim_m3_1 w=1.085 l=1.085 mult=8 m=8
* minimum switches: their drain junctions are the off-state capacitance of the bank
Xsp0 bp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp1 bp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp2 bp2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp3 bp3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp4 bp4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtp0 bp0 band0 outp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtp1 bp1 band1 outp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtp2 bp2 band2 outp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtp3 bp3 band3 outp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtp4 bp4 band4 outp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcn0 outn bn0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
Xcn1 outn bn1 sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.14
Xcn2 outn bn2 sky130_fd_pr__cap_mim_m3_1 w=1.105 l=1.105 mult=2 m=2
Xcn3 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=1.085 l=1.085 mult=4 m=4
Xcn4 outn bn4 sky130_fd_pr__cap_mim_m3_1 w=1.085 l=1.085 mult=8 m=8
Xsn0 bn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsn1 bn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsn2 bn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsn3 bn3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsn4 bn4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtn0 bn0 band0 outn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtn1 bn1 band1 outn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtn2 bn2 band2 outn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtn3 bn3 band3 outn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtn4 bn4 band4 outn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FIXED LOAD
* One off-state tie on each output in place of the middle-node tie of the old bit 0. Without it the
* slowest band at ss, 125 C with low passives ran at 0.902 GHz at the top of the pump's range.
Xfillp outp vss outp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfilln outn vss outn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
