# VCO bias noise puts random jitter over the row

## What failed

The random_jitter row allows 15 ps rms from 10 kHz to 25 MHz with spread off. The noise budget of the model bench estimates 69.7 ps at tt on the present VCO, and about as much at ss and ff (runs/model/noise-release-0.2.md). The estimate comes from .noise and simulated sensitivities, not from a noise transient.

## How it was seen

The model bench prints the budget's share by source at each corner. At tt the bias total is 69.3 ps, of which vbn with vbp_fix alone give 65.4 ps. The ring's own devices give 6.6 ps, the pump 1.4 ps and the filter 1.0 ps, so without the bias nodes the estimate would be 6.8 ps.

## Cause

The ring's rate moves by +8.3 GHz/V on vbn at tt, about 14 times the control gain, and vbn follows vbp_fix because the replica amplifier drives one against the other. The flicker noise of the replica's small sense devices (Xrefsink and Xsense, w 2, l 1) sets vbp_fix and, through the amplifier, vbn. Each of them alone gives about 45 ps at tt and Xref about 16 ps, and it peaks near the loop bandwidth, where the loop no longer suppresses it. This is finding V3 of the review of release 0.1.

## Fix

Not done here. The VCO's bias is being redesigned for noise (lower sensitivity to vbn, larger sense, mirror and reference devices, filtering of vbn and vbp_fix). The budget reads the bias nets from the netlist, so it reruns unchanged on the new VCO, also if vcasc becomes a single node made in vco_replica. The row stays open in signoff/pending with its figure.
