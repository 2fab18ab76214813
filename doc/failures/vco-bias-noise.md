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
