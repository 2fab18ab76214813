.subckt vco vctl en iref outp outn vdda vss
xreplica vctl en iref vbn vbp_fix vcasc vdda vss vco_replica
xstage1 outn outp ring1p ring1n vctl vbp_fix vbn vcasc vdda vss vco_cell
xstage2 ring1p ring1n outp outn vctl vbp_fix vbn vcasc vdda vss vco_cell
.ends
.subckt vco_cell inp inn outp outn vctl vbp_fix vbn vcasc vdda vss
Xinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
Xinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
Xcas tail vcasc mid vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5
Xtail mid vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=1
Xfollow vdda vctl shift shift sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xsink shift vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xfixp outp vbp_fix vdda vdda sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
Xctlp outp shift vdda vdda
+ sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends
