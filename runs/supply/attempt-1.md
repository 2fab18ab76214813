# supply_jitter, attempt 1

Design as committed: vco with the Vsw/R load bias and the level-shifted control, diff_to_cmos, clkbuf_16 on vddd into 150 fF, vctl held by loop_filter with the pump disabled, 10 mV peak at 20 MHz on vdda and vddd together.

Run: `signoff sim build/dev/vco.toml supply --corner ss`, and likewise at tt and ff.

| corner | band | vctl (V) | tie_pp_ps | duty_pct |
|---|---|---|---|---|
| ss | 3 | 0.926 | 106.96 | 54.19 |
| tt | 10 | 0.966 | 98.87 | 55.23 |
| ff | 28 | 0.989 | 78.53 | 54.77 |

The row (at most 20 ps) is missed. A least-squares fit of the edge errors gives a 20 MHz component of 43 ps amplitude, so the ripple modulates the VCO by about 5.4 MHz for 10 mV (0.54 GHz/V). A static check at tt agrees: with vctl moved together with vdda (1.80 to 1.85 V), code 16 went from 0.856 to 0.878 GHz, 434 MHz/V against the plan's 60 MHz/V. The source of that sensitivity has not been isolated yet; the load bias, the swing reference and the control shift are all referred to vdda by design, so junction capacitance of the ring nodes against vss and the tail current's dependence on the common mode are the first suspects.
