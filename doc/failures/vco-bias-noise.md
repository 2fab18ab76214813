<<<<<<< HEAD
# VCO bias noise puts random jitter over the row

## What failed

The random_jitter row allows 15 ps rms from 10 kHz to 25 MHz with spread off. The noise budget of the model bench estimates 69.7 ps at tt on the present VCO, and about as much at ss and ff (runs/model/noise-release-0.2.md). The estimate comes from .noise and simulated sensitivities, not from a noise transient.

## How it was seen

The model bench prints the budget's share by source at each corner. At tt the bias total is 69.3 ps, of which vbn with vbp_fix alone give 65.4 ps. The ring's own devices give 6.6 ps, the pump 1.4 ps and the filter 1.0 ps, so without the bias nodes the estimate would be 6.8 ps.

## Cause

The ring's rate moves by +8.3 GHz/V on vbn at tt, about 14 times the control gain, and vbn follows vbp_fix because the replica amplifier drives one against the other. The flicker noise of the replica's small sense devices (Xrefsink and Xsense, w 2, l 1) sets vbp_fix and, through the amplifier, vbn. Each of them alone gives about 45 ps at tt and Xref about 16 ps, and it peaks near the loop bandwidth, where the loop no longer suppresses it. This is finding V3 of the review of release 0.1.

## Fix

Not done here. The VCO's bias is being redesigned for noise (lower sensitivity to vbn, larger sense, mirror and reference devices, filtering of vbn and vbp_fix). The budget reads the bias nets from the netlist, so it reruns unchanged on the new VCO, also if vcasc becomes a single node made in vco_replica. The row stays open in signoff/pending with its figure.
=======
# VCO: bias-node noise dominated the random jitter

## What failed

The noise on vbn and vbp_fix reached the ring at several times the weight of vctl, and near the loop bandwidth it alone would have put the random jitter over the 15 ps row.

## How it was seen

Small steps on each bias node and ngspice .noise of the nodes at the bench's operating point (runs/vco/bias-noise.md). At tt, band 8, the ring moved by +9.06 GHz/V on vbn and -0.78 GHz/V on vbp_fix against -0.60 GHz/V on vctl. The joint frequency noise of vbn and vbp_fix was 437 Hz/sqrt(Hz) at 1 MHz.

## Cause

vbp_fix was set directly by the reference diode Xref and the sense loop, whose sense devices (Xsense and Xrefsink) were 2 um2 each, and the swing amplifier copied vbp_fix onto vbn with the replica's gain. Nothing filtered either node near the loop bandwidth. The starved swing amplifier (vco-replica-amplifier-headroom.md) added its own noise.

## Fix

- vbp_fix reaches the loads and the swing amplifier through a 185 k, 6.4 pF low-pass to vdda (0.13 MHz). The sense loop keeps its own node, vbp_ref. vbp_fix settles in about 6 us after en rises.
- The sense devices are 16 um2 each and the swing amplifier's pair 64 um2 a side, and the amplifier runs at its 40 uA.
- The wider tail (vco-fast-end.md) lowers the ring's sensitivity to vbn from 9.06 to 7.94 GHz/V at tt.

The joint frequency noise at 1 MHz is now 64 Hz/sqrt(Hz) at tt and 65 at ss. vbn is not filtered, because the replica follows vctl and carries about half of the control gain, so a pole there would sit inside the loop. The remaining noise at 1 MHz comes mostly from the replica's own devices through the swing loop.
>>>>>>> vco
