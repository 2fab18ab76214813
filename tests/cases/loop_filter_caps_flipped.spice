.subckt loop_filter vctl preset vmid vdda vss
Xc1 vdda zero sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=23
Xc2 vctl vdda sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends
