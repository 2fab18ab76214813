.subckt diff_to_cmos inp inn en out vdda vss

* INPUT STAGE
* NMOS pair into a PMOS mirror. The ring's outputs sit 0.2 to 1 V below vdda, where the PMOS half
* of the earlier self-biased complementary amplifier was nearly off: it ran on 50 uA, took 320 ps,
* and its delay moved 4 ps for 10 mV on vdda.
Xin_p load inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same gate load on the tap as before
Xin_n amp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xld load load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlm amp load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
* The tail node sits near 0.2 V, below the ring's low level by the pair's Vgs, so the tail is wide
* for a small Vdsat (about 0.15 V at ss). The diode has the tail's length, so the 5:1 ratio holds.
Xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 0.15 mA at tt
Xbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one fifth of the tail
Xrbias rtop bias vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 28 k, 33 uA at tt
Xbias_sw rtop en_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 60 mV at tt, so 5% less bias current

* ENABLE
* With en low the tail and its reference carry no current, and amp is held high so out parks high.
* Holding amp low instead would open a path from the load diode through both input devices, with
* the stopped ring's outputs at vdda, and draw 0.15 mA.
Xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbias_off bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: only holds the gate at vss
Xpark amp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: small load on amp

* INVERTERS
Xi1p ampb amp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi1n ampb amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2p out ampb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3:1 centres clk_out's duty against the slow pull-down of clkinv_16
Xi2n out ampb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_amp amp vss 1f $ wire estimate
Cw_ampb ampb vss 1f $ wire estimate

.ends
