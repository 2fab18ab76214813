# VCO control gain collapses with vctl on the load gates

## What failed

The first vco_cell put a quarter of each symmetric load's biased width directly on vctl and the rest on vbp_fix, with the replica holding the low output level at vbp_fix. At tt, code 16, the gain at vmid was about -0.08 GHz/V at 0.59 GHz, a sixth of the -0.5 GHz/V the loop is sized for. Putting half or three quarters of the width on vctl did not help: the gain fell towards zero and changed sign above vmid, and with all of it on vctl (the classic replica-biased ring) the oscillation died above vctl = 1.0 V.

## How it was seen

Scratch ring decks at tt (three cells, replica, beta_bias, 18 fF tap load), with vctl stepped from 0.45 to 1.35 V and the frequency read from the zero crossings of the tap pair.

## Cause

The threshold of pfet_01v8 is close to vdda/2: about 0.93 V at L = 0.3 um and 0.65 V at L = 0.15 um, and higher at -40 C. At vmid the control device is therefore in weak or moderate inversion. It behaves as a small current source in parallel with the diode, and the replica raises the tail by the same amount, so the diode's operating point and the ring's rate hardly move. With more width on vctl the load near the top of the swing becomes too weak, the swing shrinks, and the ring runs faster instead of slower.

## Fix

Each vco_cell (and the replica's half-cell) has an NMOS source follower (nfet_01v8_lvt, sunk from vbn) that moves vctl down by one Vgs onto the control devices' gates. The control devices then run in strong inversion over the pump range, and Vtn and |Vtp| largely cancel over process and temperature. With 0.5 um of 4.55 um biased width per side on the shifted control, the gain at the lock point was -0.46 GHz/V at tt and within about 10% of that at ss and ff. Since the supply fixes (vco-supply-*.md) the follower's body is tied to its source, so the shift follows vctl at nearly unity, and the gain at the lock point is -0.60 GHz/V at tt, -0.52 at ss and -0.64 at ff (vco bench, schematic, CI run of runs/signoff/ci-release-0.1.md). The split is a ninth of the biased width rather than the plan's quarter, because the follower gives the control device more overdrive than the plan assumed.

Below vctl of about 0.6 V the follower turns off and the gain drops, so the low end of each band is compressed. The band still spans more than 15% over the working range.
