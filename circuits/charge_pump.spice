.subckt charge_pump up upb dn dnb en isel0 isel1 iref vctl vdda vss

* SELECT LOGIC
Xenp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xs0pa sel0b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand2, static
Xs0pb sel0b isel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xs0na sel0b en s0mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs0nb s0mid isel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs0ip sel0 sel0b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
Xs0in sel0 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs1pa sel1b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand2, static
Xs1pb sel1b isel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xs1na sel1b en s1mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs1nb s1mid isel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs1ip sel1 sel1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
Xs1in sel1 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE
* One finger is pfet w=12 l=2 or nfet w=4 l=2 at 2.5 uA, large enough for about 1% sigma
* between the up and down currents. iref is the gate of every PMOS finger. Its diode is a
* low-voltage cascode stack, so its fingers sit at the same drain voltage as the output's.
Xpref prefa iref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 mult=4 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four fingers, 10 uA
Xprefc iref vbpc prefa vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 mult=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode at twice the finger w/l, for less overdrive

* A PMOS source and cascode as in the output feed a low-voltage cascode stack.
Xpnr pnra iref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 mult=5 m=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ five fingers, 12.5 uA into the NMOS reference
Xpnrc vbn vbpc pnra vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 mult=5 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xprefc
Xnnrc vbn vbnc nnra vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at twice the finger w/l
Xnnr nnra vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five fingers

* CASCODE GATES
Xpbc vbnc iref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one finger, 2.5 uA
Xnbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a tenth of the finger w/l: 0.18 V across the NMOS fingers at tt
Xnbp vbpc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as Xnbc, so it sinks 2.5 uA
Xpbp vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a twelfth of the finger w/l: 0.26 V across the PMOS fingers at tt

* SEGMENT GATES
Xg0tn gnc0 en vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
Xg0tp gnc0 enb vbnc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xg0off gnc0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh0tn gpc0 en vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh0tp gpc0 enb vbpc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh0off gpc0 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xg1tn gnc1 sel0 vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
Xg1tp gnc1 sel0b vbnc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xg1off gnc1 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh1tn gpc1 sel0 vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh1tp gpc1 sel0b vbpc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh1off gpc1 sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xg2tn gnc2 sel1 vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
Xg2tp gnc2 sel1b vbnc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xg2off gnc2 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh2tn gpc2 sel1 vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh2tp gpc2 sel1b vbpc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xh2off gpc2 sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SOURCE SIDE (dn)
Xps0 ps0 iref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 mult=10 m=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ten fingers, 25 uA
Xpc0 xp gpc0 ps0 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 mult=10 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xprefc
Xps1 ps1 iref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 mult=5 m=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ five fingers, 12.5 uA
Xpc1 xp gpc1 ps1 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 mult=5 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xprefc
Xps2 ps2 iref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 mult=10 m=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ten fingers, 25 uA
Xpc2 xp gpc2 ps2 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 mult=10 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xprefc
Xpsw vctl dnb xp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ minimum length, w=8 for 62.5 uA near threshold
Xpdu vdum dn xp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xpsw

* SINK SIDE (up)
Xns0 ns0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=10 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten fingers, 25 uA
Xnc0 xn gnc0 ns0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xnnrc
Xns1 ns1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five fingers, 12.5 uA
Xnc1 xn gnc1 ns1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xnnrc
Xns2 ns2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=10 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten fingers, 25 uA
Xnc2 xn gnc2 ns2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xnnrc
Xnsw vctl up xn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ minimum length, w=3 for a small drop at 62.5 uA
Xndu vdum upb xn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Xnsw

* IDLE-BRANCH BUFFER
* Folded cascode, so the input pair's drains sit near vdda and vdum follows vctl to the top of
* the working range. The cascodes share gpc0 and turn off with en.
Xbt btail vbn bsw vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four fingers, 10 uA tail
Xbsw bsw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, a few mV at 10 uA
Xbinp folda vctl btail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold, w/l 20: works with vctl at 0.45 V
Xbinn foldb vdum btail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as Xbinp
Xbsa folda iref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 mult=4 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four fingers, 10 uA
Xbsb foldb iref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 mult=4 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as Xbsa
Xbca bmir gpc0 folda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 mult=2 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, 5 uA
Xbcb vdum gpc0 foldb vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 mult=2 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xbca
Xbmd bmir bmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two fingers, 5 uA
Xbmo vdum bmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xbmd
Xcdum vdum vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF holds vdum through the unbalanced part of a pulse

Cw_vctl vctl vss 3f $ wire estimate, switches to the port

.ends
