# hazel-spread

hazel-spread is a 1.0 GHz spread-spectrum clock generator for the transmit serializer of a serial-link PHY, on SKY130 at 1.8 V. It is a type-II charge-pump PLL from a 50 MHz reference, with a three-stage differential ring VCO, an injection-locked divide-by-2 under adaptive bias as the first feedback stage, and a TSPC multi-modulus divider behind it. A MASH 1-1 on the divider gives an optional 0.5% triangular down-spread at 31.25 kHz.

## Blocks

Each leaf is one hand-written SPICE subcircuit in circuits/. The parents vco, mmd and hazel_pll only instantiate leaves and kit cells. Supplies are vdda (analog), vddd (divider, logic and output buffer) and vss, all at 1.8 V. Control inputs are CMOS levels and active high.

| cell | ports, in order | notes |
|---|---|---|
| beta_bias | en iref_cp iref_vco iref_ilfd vref vdda vss | each iref_* sinks 10 uA; vref about 0.70 V, flat over temperature |
| pfd | ref div rst up upb dn dnb vdda vss | two sky130_fd_sc_hd__dfrtp_1 with a delayed reset; rst clears and holds both |
| charge_pump | up upb dn dnb en isel0 isel1 iref vctl vdda vss | up sinks Icp from vctl; Icp = 12.5 uA x (2 + isel0 + 2 isel1) |
| loop_filter | vctl preset vmid vdda vss | R1 6.5 k, C1 68 pF, C2 1.7 pF to vdda; preset ties vctl to vmid = vdda/2 |
| vco_cell | inp inn outp outn vctl vbp_fix vbn band0 band1 band2 band3 band4 vdda vss | band code 0 is the fastest |
| vco_replica | vctl en iref vbn vbp_fix vdda vss | |
| vco | vctl en band0 band1 band2 band3 band4 iref outp outn vdda vss | parent; outp/outn is the tap stage; en low stops it with outp = outn |
| diff_to_cmos | inp inn out vdda vss | at the VCO output |
| ilfd_core | inp inn outp outn vtail vdda vss | SCL master-slave flip-flop in negative feedback |
| ilfd_bias | en trim0 trim1 trim2 trim3 boost iref vref vtail vdda vss | a higher trim code runs the divider faster |
| scl_to_cmos | inp inn out vdda vss | NMOS input, after the ILFD |
| mmd_cell | fin mod_in p fout mod_out vddd vss | TSPC 2/3 cell |
| mmd | fin p_next0 p_next1 p_next2 run div vddd vss | parent; M = 8 + p, p retimed by cell 0's mod_out; run low holds it still |
| hazel_pll | see circuits/hazel_pll.spice | parent |

The VCO gain is negative, so an up pulse (reference leading) lowers vctl. The charge pump's working range is 0.45 V to vdda - 0.45 V, and the preset level vmid is its middle.
