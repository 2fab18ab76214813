# supply_jitter, attempt 2

First design after the sensitivity had been taken apart element by element (see doc/failures/vco-supply-*.md):

- start-up kick in vco_replica turned off once the bias loop runs, sense resistor l=85
- control follower's body tied to its source, its sink cascoded
- differential pair nfet_01v8_lvt, 3.6 um
- tail cascoded (lvt, l=0.5, 8 x 11 um over 12 x 11 um at l=1), with vcasc from a 1/24 copy of the tail in each cell
- 0.2 pF PMOS capacitor from the tail node to vdda
- band plates tied to their ring node when switched off
- diff_to_cmos rebuilt as an NMOS pair with a PMOS mirror, 150 to 190 ps

Run outside signoff, on the same bench script with the corner's signoff header, from scratch copies of the cells: `python3 build/work/vcosupply/runbench.py build/work/vcosupply/candN supply ss`. Only ss was run.

| corner | band | vctl (V) | tie_pp_ps | duty_pct |
|---|---|---|---|---|
| ss | 3 | 0.860 | 20.96 | 50.67 |

Still above 20 ps. Ripple runs with the converter and buffer on a quiet supply showed the VCO alone at 5.7 ps of 20 MHz TIE, mostly in phase with the ripple, from vbp_fix and the tail node carrying current into capacitance to vss.
