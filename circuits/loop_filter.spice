.subckt loop_filter vctl preset vmid vdda vss

* ZERO AND POLE
* MIM bottom plates (c1, metal 3) go on vdda so that vctl follows the supply.
* R1 is 1.1 of the 6.5 k that the loop first had, with the pump's current held, so that ss with low
* passives and the lowest Kvco keeps its margin with the smaller C1.
Xr1 vctl zero vss sky130_fd_pr__res_high_po w=1.41 l=29.7 $ 7.15 k at 27 C
* C1 sets the zero. At 68 pF the zero's slow tail left 104 ps of phase error 50 cycles after a
* 1.4 ns step at ss, where R1 and C1 are both high; 23 units move the zero up by 1.43 and keep
* at least 55 deg of margin at ff.
Xc1 zero vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=23 m=23 $ 23 x 2.07 pF, 47.6 pF
Xc2 vctl vdda sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.70 pF

* PRESET SWITCH
Xinvp presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, 2:1 for balanced edges
Xinvn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
* Low-threshold NMOS, because at ss the gate overdrive at mid-supply is small and the PMOS is
* nearly off there.
Xswn vctl preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.5 keeps the off leakage near 10 pA at 125 C
Xswp vctl presetb vmid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w=4 with Xswn: settles in 10 us at ss

* MID-SUPPLY DIVIDER
* Switched off with preset low, so vmid floats and draws nothing in lock.
Xdivp top presetb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1 k on, small beside 20 k
Xrtop top vmid vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 k
Xrbot vmid bot vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 k
Xdivn bot preset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ under 1 k on

Cw_vctl vctl vss 10f $ wire estimate, across the capacitor array

.ends
