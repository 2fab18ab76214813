.subckt beta_bias en iref_cp iref_vco iref_ilfd vref vdda vss

* ENABLE
Xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, 2:1 for balanced edges
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xoffp vp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: holds vp at vdda when off
Xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xoffo vno enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xoffc vnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xoffa vpc en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: holds vpc at vdda when off

* BETA MULTIPLIER
* The NMOS pair runs in weak inversion, so the drop on Rcore is n kT/q ln 8 and the current is PTAT.
Xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 squares: weak inversion at 10 uA
Xn2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=5 l=1 mult=32 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 8x Xn1 for ln 8 in the PTAT drop
Xrcore vs vss vss sky130_fd_pr__res_high_po w=1 l=22 $ 7.7 k for 10 uA with 77 mV across it
Xp1 vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l=2 for output resistance, w for 0.3 V overdrive
Xp2 vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xp1

* START-UP
* With the core off, su is pulled low and Xkick pushes current into vn. Once the core runs,
* Xsense lifts su to near vdda and Xkick turns off.
Xsense su vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xp1: returns 10 uA against the pull-down
Xpull1 su en pull1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ eight in series, well under 1 uA
Xpull2 pull1 en pull2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpull3 pull2 en pull3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpull4 pull3 en pull4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpull5 pull4 en pull5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpull6 pull5 en pull6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpull7 pull6 en pull7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpull8 pull7 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xhold su en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: keeps the kick off with en low
Xkick vn su vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, so the kick is tens of uA at most

* OUTPUT MIRRORS
Xp3 vno vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xp1
Xn3 vno vno vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l=8: within 3% from 0.4 V to vdda
Xcp iref_cp vnc vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xn3, on the pump reference
Xvco iref_vco vno vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xn3
Xilfd iref_ilfd vno vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xn3

* REFERENCE
* vref = Ra||Rb x I + VEB x Rb/(Ra+Rb), with the PTAT and CTAT slopes balanced.
Xp4 vref vp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xp1: 10 uA PTAT into the divider
Xp5 ve vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of Xp4: 5 uA into the PNP
Xq vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68 $ kit PNP, the only size with a model
Xra vref ve vss sky130_fd_pr__res_high_po w=0.69 l=102 $ 48 k, sets the CTAT share
Xrb vref vss vss sky130_fd_pr__res_high_po w=0.69 l=123 $ 58 k, with Xra trimmed for 0.70 V and a flat middle
Xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF on the 26 k source, a 6 MHz pole

* PUMP REFERENCE
* vref across ten units of loop_filter's R1, so Icp x R1 = vref x 5/10 over process and
* temperature. The amplifier holds vr at vref through Xpr. vr goes to the diode side of the pair.
Xtail atail vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of Xn1: 2.5 uA tail
Xina amir vr atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for the tail's headroom at 0.7 V, l=2 for offset
Xinb vpc vref atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xina
Xmira amir amir vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 1.25 uA
Xmirb vpc amir vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xmira
Xccomp vpc vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF: dominant pole, well below the pole of the 72 k at vr
Xpr vr vpc vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two of Xp1, for headroom at vpc: about 10 uA into the resistor
Xpm vnc vpc vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of Xpr into the NMOS diode
Xnc vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xn3
Xrr1 vr r1 vss sky130_fd_pr__res_high_po w=1.41 l=29.7 $ R1's unit, 7.15 k
Xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=29.7
Xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=29.7
Xrr4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=29.7
Xrr5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=29.7
Xrr6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=29.7
Xrr7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=29.7
Xrr8 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=29.7
Xrr9 r8 r9 vss sky130_fd_pr__res_high_po w=1.41 l=29.7
Xrr10 r9 vss vss sky130_fd_pr__res_high_po w=1.41 l=29.7

.ends
