.subckt vco_cell inp inn outp outn vctl vbp_fix vbn band0 band1 band2 band3 band4 vdda vss

* DIFFERENTIAL PAIR AND TAIL
* Minimum length on the pair and loads: at twice minimum the gate load cost the fast end of the
* bank about 20%, and the PMOS threshold rose to 0.93 V.
Xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ switches the whole tail at 0.8 V of swing
Xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 0.2 mA with 0.3 V across it

* CONTROL LEVEL SHIFT
* The PMOS threshold is close to vdda/2, so a load gate on vctl itself sits in weak inversion near
* vmid and the gain collapses. The follower moves vctl down by one NMOS Vgs, and Vtn and |Vtp|
* then largely cancel over process and temperature.
Xfollow vdda vctl shift vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs keeps the low end of the pump range
Xsink shift vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/11 of the tail

* SYMMETRIC LOADS
* Diode plus biased device of about equal width; a ninth of the biased width is on the shifted
* control, which gives about -0.45 GHz/V at the lock point.
Xdiodep outp outp vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xfixp outp vbp_fix vdda vdda sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48
Xctlp outp shift vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdioden outn outn vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xfixn outn vbp_fix vdda vdda sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48
Xctln outn shift vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BAND CAPACITORS
* Bits 1 to 4 are 1.07 um MIM plates (3.0 fF), one switch each. The smallest MIM plate is already
* too large for the LSB, so bit 0 is an NMOS gate capacitor whose channel the switch grounds.
Xcp0 bp0 outp bp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xcp1 outp bp1 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
Xcp2 outp bp2 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 mult=2 m=2
Xcp3 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 mult=4 m=4
Xcp4 outp bp4 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 mult=8 m=8
* minimum switches: their drain junctions are the off-state capacitance of the bank
Xsp0 bp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp1 bp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp2 bp2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp3 bp3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp4 bp4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcn0 bn0 outn bn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xcn1 outn bn1 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
Xcn2 outn bn2 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 mult=2 m=2
Xcn3 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 mult=4 m=4
Xcn4 outn bn4 sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 mult=8 m=8
Xsn0 bn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsn1 bn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsn2 bn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsn3 bn3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsn4 bn4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
