.subckt hazel_pll ref_clk bias_en vco_en ilfd_en scl_en out_en pfd_rst cp_en preset isel0 isel1
+ band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 boost p_next0 p_next1 p_next2 mmd_run
+ clk_out div_clk up_mon dn_mon vctl vdda vddd vss

* BIAS
xbias bias_en iref_cp iref_vco iref_ilfd vref vdda vss beta_bias

* DETECTOR, PUMP AND FILTER
xpfd ref_clk div_clk pfd_rst up upb dn dnb up_mon dn_mon vdda vss pfd
xpump up upb dn dnb cp_en isel0 isel1 iref_cp vctl vdda vss charge_pump
xfilter vctl preset vmid vdda vss loop_filter

* OSCILLATOR AND OUTPUT
xvco vctl vco_en band0 band1 band2 band3 band4 iref_vco vco_p vco_n vdda vss vco
xout vco_p vco_n out_en clk_int vdda vss diff_to_cmos
xbuf clk_int vss vss vddd vddd clk_out sky130_fd_sc_hd__clkinv_16

* FEEDBACK DIVIDER
xilfd_bias ilfd_en trim0 trim1 trim2 trim3 trim4 boost iref_ilfd vref vtail vdda vss ilfd_bias
xilfd vco_p vco_n scl_p scl_n vtail vdda vss ilfd_core
xscl scl_p scl_n scl_en mmd_in vdda vss scl_to_cmos
xmmd mmd_in p_next0 p_next1 p_next2 mmd_run div_clk vddd vss mmd

* WIRE ESTIMATES
* The VCO tap runs about 40 um to the divider and the output converter.
Cw_vco_p vco_p vss 6f
Cw_vco_n vco_n vss 6f
* vctl runs about 60 um from pump to filter and VCO; with the blocks' own
* junctions it must stay under 180 fF to ground.
Cw_vctl vctl vss 8f
Cw_scl_p scl_p vss 3f
Cw_scl_n scl_n vss 3f
Cw_mmd_in mmd_in vss 3f
* div_clk reaches the detector and the logic, about 100 um.
Cw_div div_clk vss 12f
Cw_up up vss 2f
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
Cw_clk_int clk_int vss 3f
.ends hazel_pll
