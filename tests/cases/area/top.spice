.subckt top a b vdd vss
x1 a b vdd vss leaf
x2 b a vdd vss leaf
Xc a vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=2 m=2
Xq vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68
Xinv a vss vss vdd vdd b test_cell_1
.ends top
