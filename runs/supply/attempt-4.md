# supply_jitter, attempt 4

Attempt 3 with the sense resistor at l=80 and the control devices back at 0.5 um, so that ss locks in band 3 rather than at the fast end of the bank. The vco parent's converter dummies are the low-threshold NMOS gate alone, matching the new diff_to_cmos. This is the design as committed.

Run: `signoff sim build/dev/vcosupply.toml supply --corner <corner> -j 1`.

| corner | band | vctl (V) | tie_pp_ps | duty_pct | CPU |
|---|---|---|---|---|---|
| ss | 3 | 0.876 | 11.84 | 49.26 | 2.6 min |
| tt | 9 | 0.905 | 9.90 | 49.10 | 2.7 min |
| ff | 23 | 0.958 | 12.75 | 49.29 | 2.7 min |

Both supply_jitter (ss) and supply_jitter_all are met, and duty_cycle is met at every corner.

Ripple runs at ss with diff_to_cmos and the buffer on a quiet supply put the VCO's own share at about 1.4 ps of 20 MHz TIE amplitude (18 to 23 MHz/V equivalent). The rest is delay modulation: about 1.1 ps in diff_to_cmos and 2.5 ps in clkbuf_16 on vddd, both in phase with the ripple.

Confirmation on the committed configuration: `signoff sim signoff/hazel.toml supply --corner ss -j 1` gave tie_pp_ps = 11.84 and duty_pct = 49.26, the same figures.
