detector held in reset while the divider is stopped
* The divider held in reset stops with div high and ref_clk keeps running. With the detector's
* reset held, up must stay low, so the pump leaves vctl where the preset put it. A second run with
* the reset low shows the case that the reset is there for (open_mv).

vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xref_buffer ref_source 0 0 vbench vbench ref_clk sky130_fd_sc_hd__buf_4
vdiv div_clk 0 {vdd}
ven en 0 {vdd}
vrst pfd_rst 0 {vdd * held}
.param held=1
visel0 isel0 0 0
visel1 isel1 0 {vdd}
vpreset preset 0 0

xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias
xpfd ref_clk div_clk pfd_rst up upb dn dnb up_mon dn_mon vdda 0 pfd
xpump up upb dn dnb en isel0 isel1 iref_cp vctl vdda 0 charge_pump
xfilter vctl preset vmid vdda 0 loop_filter
* the VCO's and the divider's bias inputs, as PMOS diodes
xload_vco iref_vco iref_vco vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ilfd iref_ilfd iref_ilfd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOCK DETECTOR INPUTS
* lock_detect's cells on each monitor (xor2, mux4, dlygate4sd3) and 100 um of wire
Xup_mon_toggle 0 up_mon 0 0 vbench vbench up_mon_toggle sky130_fd_sc_hd__xor2_1
Xup_mon_group up_mon 0 0 0 0 0 0 0 vbench vbench up_mon_group sky130_fd_sc_hd__mux4_1
Xup_mon_stage up_mon 0 0 vbench vbench up_mon_stage sky130_fd_sc_hd__dlygate4sd3_1
Cw_up_mon up_mon 0 12f
Xdn_mon_toggle 0 dn_mon 0 0 vbench vbench dn_mon_toggle sky130_fd_sc_hd__xor2_1
Xdn_mon_group dn_mon 0 0 0 0 0 0 0 vbench vbench dn_mon_group sky130_fd_sc_hd__mux4_1
Xdn_mon_stage dn_mon 0 0 vbench vbench dn_mon_stage sky130_fd_sc_hd__dlygate4sd3_1
Cw_dn_mon dn_mon 0 12f
.ic v(vctl)={vdd/2} v(xfilter.zero)={vdd/2}

.control
set num_threads=1
* chgtol down from 10 fC so that the step follows the clock edges, and 500 ps only between them
option chgtol=1e-19
tran 20p 200n 0 500p
meas tran up_mean avg v(up) from=5n to=200n
meas tran vctl_start find v(vctl) at=5n
meas tran supply find v(vdda) at=5n
meas tran vctl_end find v(vctl) at=200n
let held_mv = 1000 * abs(vctl_end - vctl_start)
let up_share_pct = 100 * up_mean / supply
print held_mv up_share_pct

alterparam held=0
reset
* reset drops the option
option chgtol=1e-19
tran 20p 200n 0 500p
meas tran open_start find v(vctl) at=5n
meas tran open_end find v(vctl) at=200n
let open_mv = 1000 * abs(open_end - open_start)
print open_mv
rusage all
.endc
.end
