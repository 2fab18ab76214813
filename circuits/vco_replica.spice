.subckt vco_replica vctl en iref vbn vbp_fix vcasc vdda vss

* ENABLE
* With en low vbn is grounded, every tail is off and both ring outputs rise to vdda.
Xenp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcut ota_tail enb ota_src vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 uA with a few mV across it

* AMPLIFIER BIAS
* The swing amplifier's tail sees iref through a 0.27 MHz low-pass. Without it the noise of
* beta_bias reached vbn through the 80 uA tail. With the four-cell replica the low-pass also
* doubles the ring's response to 20 MHz supply ripple (7.4 to 14.6 ps TIE at ss), for reasons not
* yet found.
Xrota iref ota_gate vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 185 k
Xcota vdda ota_gate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.2 pF
Xiref iref iref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ terminates the 10 uA from beta_bias

* FIXED LOAD BIAS
* The reference diode matches the loads, and its current is its own Vsg over Rsense: the
* amplifier holds sense at vbp_ref, so I = (vdda - vbp_ref) / R. The ring's rate goes as current
* over swing, which then stays near 1/(R C) over temperature. A PTAT current from beta_bias here
* made the ring 55% faster at 125 C than at -40 C. The diode alone cannot hold vbp_ref to vdda at
* 20 MHz against the capacitance to vss on this node, so Xcfix ties it to vdda there.
* Xref, Xrsense and both sense devices are eight units in parallel at eight times the current.
* This leaves vbp_ref where one unit puts it and cuts the branch's noise power by about eight.
Xref vbp_ref vbp_ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches the loads
Xcfix vdda vbp_ref vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF
Xrefsink vbp_ref sense_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 mult=8 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 for flicker, low threshold for the amplifier's output range at -40 C
Xrsense vdda sense vss sky130_fd_pr__res_high_po w=0.35 l=80 mult=8 m=8 $ 74 k a unit, 0.11 mA at tt
Xsense sense sense_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 mult=8 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xrefsink
Xbtail bias_src iref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
Xbcut bias_tail enb bias_src vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbpairs sense_gate vbp_ref bias_tail bias_tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own n-well tied to the source
Xbpairr bias_mirror sense bias_tail bias_tail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbmd bias_mirror bias_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbmo sense_gate bias_mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbcomp vss sense_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dominant pole of the bias loop
* Start-up: with no current both amplifier inputs sit at vdda and the pair is off. Xkick pulls
* vbp_ref down into the amplifier's range until sense_gate rises and Xstart_dn turns it off. A
* kick left on drew 3 uA from vbp_ref through a triode stack, and that current followed vdda.
Xkick vbp_ref start vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=6.86 ps=6.86 $ eight units, as Xref
Xstart_up1 start enb start_mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up; l=20 has no valid bin at ss
Xstart_up2 start_mid enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xstart_dn start sense_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, as the sense devices
Xstart_off start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LOAD BIAS FILTER
* The loads and the swing amplifier see vbp_ref through a 0.13 MHz low-pass. It removes the
* flicker of Xref, the sense devices and the bias amplifier near the loop bandwidth, where the ring
* is about as sensitive to vbp_fix as to vctl. The capacitor returns to vdda, so vbp_fix still
* follows the supply. vbp_fix settles within about 6 us of a start. A quarter of the resistance on
* four times the capacitance of the first cut keeps that corner and settling time, and cuts the
* resistor's own noise power by four.
Xrfilt vbp_ref vbp_fix vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 46 k
Xcfilt vdda vbp_fix vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 mult=32 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25.6 pF

* REPLICA HALF-CELL
* Four cells in parallel with their input held on, the same cascoded tail, follower and split load.
* The stages' tails copy a quarter of Xtail, so the replica tail's own noise reaches the ring at a
* quarter of the power it had at full scale. The follower only drives gates, so it stays one unit. No
* tail capacitor, because the replica does not switch.
Xin rep vdda rtail vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 mult=4 m=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xcas rtail vcasc rmid vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.5 mult=40 m=40 ad=1.595 as=1.595 pd=11.29 ps=11.29
Xtail rmid vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 mult=60 m=60 ad=3.19 as=3.19 pd=22.58 ps=22.58
Xfollow vdda vctl shift shift sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ isolated p-well, as in the cells
Xsinkc shift vcasc smid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink smid vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=12 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode rep rep vdda vdda sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 mult=4 m=4 ad=0.943 as=0.943 pd=7.08 ps=7.08
Xfix rep vbp_fix vdda vdda sky130_fd_pr__pfet_01v8 w=2.44 l=0.15 mult=4 m=4 ad=0.708 as=0.708 pd=5.46 ps=5.46
Xctl rep shift vdda vdda sky130_fd_pr__pfet_01v8 w=0.625 l=0.15 mult=4 m=4 ad=0.181 as=0.181 pd=1.83 ps=1.83

* CASCODE BIAS
* One copy serves the replica and the three stages. A 1/30 copy of a stage's tail sets the current, and
* the stack of a scaled cascode and a triode device puts mid at about 0.2 V at every corner.
Xcbs cbm vbn vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 1/30 of a stage's tail
Xcbd cbm cbm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcbp vcasc cbm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so vdda ripple barely moves its current
Xcb1 vcasc vcasc cbx vss sky130_fd_pr__nfet_01v8_lvt w=3.67 l=0.5 ad=1.064 as=1.064 pd=7.92 ps=7.92 $ 1/30 of a stage's cascode
Xcb2 cbx vcasc vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ sets mid
Xcbc vss vcasc vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3 pF

* SWING AMPLIFIER
* Holds the replica's low level at vbp_fix by setting vbn. The pair is low-threshold, because
* vbp_fix runs from 0.38 V (ss, -40 C) to 0.75 V (ff) and a standard PMOS pair ran out of
* headroom at ss.
Xotail ota_src ota_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers of Xiref, 80 uA
Xpairr mirror rep ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 mult=4 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 128 um2 for flicker, own n-well tied to the source
Xpairf vbn vbp_fix ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 mult=4 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xotad mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 256 um2 for flicker; W/L for a low Vgs at 80 uA, which keeps the pair saturated at -40 C
Xotao vbn mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xcomp vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF: dominant pole, and holds vbn against ring kick-back

.ends
