.subckt scl_to_cmos inp inn en out vdda vss

* The inputs are AC coupled onto gates held at vcm, about 1.15 V. Taken straight from the
* divide-by-2, the pair sat at vdda - 0.1 V and ran in triode under its own diode loads, and at
* ss and -40 C a 0.2 V swing no longer switched it.
* Each PMOS diode load is mirrored once to the amplifier output, the inp side as pull-up and the
* inn side through an NMOS mirror as pull-down. Both are copies of the same tail current, so the
* output slews rail to rail at equal rates both ways and the duty cycle stays near 50%.

* BIAS
Xbias_sw rtop en_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 30 mV at tt, 2% of the chain's drop
Xrb1 rtop vcm vss sky130_fd_pr__res_high_po w=0.35 l=72  $ about 9 uA through both segments at tt
Xrb2 vcm nbias vss sky130_fd_pr__res_high_po w=0.35 l=48  $ vcm 0.4 V over the diode, so the tail keeps 0.25 V
Xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, for a tail copy that holds over its drain swing

* ENABLE
* With en low the bias chain is opened and nbias held at vss, so vcm, both gates and the tail fall
* to zero current, and amp is held low so out parks low.
Xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnb_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: only holds the gate at vss
Xpark amp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: small load on amp

* INPUT COUPLING
Xcp gate_p inp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 42 fF, ten times the gate; bottom plate (c1) on the input
Xcn gate_n inn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xrp vcm gate_p vss sky130_fd_pr__res_high_po w=0.35 l=108  $ 100 kohm, high-pass corner near 35 MHz
Xrn vcm gate_n vss sky130_fd_pr__res_high_po w=0.35 l=108

* TAIL
Xnt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 6x the bias, about 55 uA

* INPUT PAIR
Xn1 load_p gate_p tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switches fully with 0.2 V of differential input
Xn2 load_n gate_n tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS LOADS AND MIRRORS
Xp1 load_p load_p vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, equal to its mirror
Xp2 load_n load_n vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3 amp load_p vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1, output pull-up
Xp4 mirror_n load_n vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1
Xn3 mirror_n mirror_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pfet width for an equal pull-down
Xn4 amp mirror_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS
Xi1p amp_b amp vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small: the amplifier output slews at 55 uA
Xi1n amp_b amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xi2p out amp_b vdda vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ divider clock gate and route, about 10 fF
Xi2n out amp_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRES
Cw_inp inp vss 2f  $ estimate, coupling capacitor bottom plate and wire
Cw_inn inn vss 2f  $ estimate, coupling capacitor bottom plate and wire
Cw_amp amp vss 1f  $ wire estimate
Cw_out out vss 5f  $ wire estimate, route to the divider
.ends scl_to_cmos
