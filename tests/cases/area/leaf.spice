.subckt leaf a b vdd vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 um2 drawn
Xp a b vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a comment line with w=100 l=100
Xr a b vss sky130_fd_pr__res_high_po w=1 l=10
Cw a vss 5f
.ends
