.subckt diff_to_cmos inp inn out vdda vss

* INPUT STAGE
* NMOS pair into a PMOS mirror. The ring's outputs sit 0.2 to 1 V below vdda, where the PMOS half
* of the earlier self-biased complementary amplifier was nearly off: it ran on 50 uA, took 320 ps,
* and its delay moved 4 ps for 10 mV on vdda.
Xin_p load inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same gate load on the tap as before
Xin_n amp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xld load load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlm amp load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
Xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 0.17 mA at tt
Xrbias vdda bias vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 28 k
Xbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS
Xi1p ampb amp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi1n ampb amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2p out ampb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the clkbuf_16 input
Xi2n out ampb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_amp amp vss 1f $ wire estimate
Cw_ampb ampb vss 1f $ wire estimate

.ends
