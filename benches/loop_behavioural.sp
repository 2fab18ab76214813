hazel-spread loop with behavioural oscillator and dividers
* The detector, pump, filter and bias are the transistor blocks; the VCO is an XSPICE d_osc
* with the plan's gain and the feedback divider a d_fdiv by 20, so the loop's dynamics can be
* seen before the oscillator and dividers are transistors. Run from the project root by make.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/beta_bias.spice
.include circuits/pfd.spice
.include circuits/charge_pump.spice
.include circuits/loop_filter.spice
.param vdd=1.8

* SUPPLIES
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE
* The first reference edge after the detector's release leads the divider by about 3 ns.
vref_source ref_source 0 pulse(0 {vdd} 13.5n 100p 100p 9.9n 20n)
xref_buffer ref_source 0 0 vbench vbench ref_clk sky130_fd_sc_hd__buf_4

* TRANSISTOR BLOCKS
ven en 0 {vdd}
vrst pfd_rst 0 pwl(0 {vdd} 24.2n {vdd} 24.3n 0)
vsel0 isel0 0 0
vsel1 isel1 0 {vdd}
vpreset preset 0 0
xbias en iref_cp iref_vco iref_ilfd vref vdda 0 beta_bias
xpfd ref_clk div_clk pfd_rst up upb dn dnb up_mon dn_mon vdda 0 pfd
xpump up upb dn dnb en isel0 isel1 iref_cp vctl vdda 0 charge_pump
xfilter vctl preset vmid vdda 0 loop_filter
* other mirrors of the bias, loaded as in the loop
vload_vco iref_vco 0 1.2
vload_ilfd iref_ilfd 0 1.2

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

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* -0.5 GHz/V through 1.0 GHz at vdd/2
avco vctl vco_digital vco
.model vco d_osc(cntl_array=[0 1.8] freq_array=[1.45e9 0.55e9] rise_delay=1p fall_delay=1p)
adivider vco_digital div_digital divider
.model divider d_fdiv(div_factor=20 high_cycles=10 i_count=4 rise_delay=1p fall_delay=1p)
abridge [div_digital] [div_bridge] bridge
.model bridge dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
xdiv_buffer div_bridge 0 0 vbench vbench div_clk sky130_fd_sc_hd__buf_4

.ic v(vctl)=0.9 v(xfilter.zero)=0.9

.save v(ref_clk) v(div_clk) v(vctl)
.control
set num_threads=1
tran 10p 3u 0 20p
set wr_singlescale
set wr_vecnames
wrdata build/loop_behavioural/loop_wave.txt v(ref_clk) v(div_clk) v(vctl)
.endc
.end
