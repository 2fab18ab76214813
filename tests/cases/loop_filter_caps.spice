.subckt other vctl zero vss
Cdecoy vctl zero 9p
.ends

.subckt loop_filter vctl preset vmid vdda vss
* ZERO AND POLE
Xr1 vctl zero vss sky130_fd_pr__res_high_po w=1.41 l=29.7 $ resistor, not read
Xc1 zero vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32
+ mult=23 m=23 $ continued
Xc2 vctl vdda sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xswn vctl preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xrbot vmid bot vss sky130_fd_pr__res_high_po w=0.69 l=42
Cw_vctl vctl vss 10f
.ends
