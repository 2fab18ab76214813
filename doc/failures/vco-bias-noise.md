# VCO bias noise put random jitter over the row

## What failed

The random_jitter row allows 15 ps rms from 10 kHz to 25 MHz with spread off. Before the VCO repairs of release 0.2 the noise budget of the model bench estimated 69.7 ps at tt, and about as much at ss and ff (runs/model/noise-release-0.2.md). After those repairs it gave 14.6 ps at tt, with almost no margin. Every figure here is an estimate from .noise and simulated sensitivities, not from a noise transient.

## How it was seen

- Small steps on each bias node and .noise of the nodes at the vco bench's operating point (runs/vco/bias-noise.md). At tt, band 8, the ring moved by +9.06 GHz/V on vbn and -0.78 GHz/V on vbp_fix against -0.60 GHz/V on vctl, and the joint frequency noise of vbn and vbp_fix was 437 Hz/sqrt(Hz) at 1 MHz.
- The model bench's budget by source. Before the repairs the bias total was 69.3 ps at tt, 65.4 ps of it from vbn with vbp_fix. The ring's own devices gave 6.6 ps, the pump 1.4 ps and the filter 1.0 ps.

## Cause

The swing amplifier copies vbp_fix onto vbn with the replica's gain, and vbn reaches the ring at about 14 times the control gain. vbp_fix was set directly by the reference diode Xref and the sense loop, whose sense devices (Xsense and Xrefsink) were 2 um2 each, and nothing filtered either node near the loop bandwidth. Their flicker noise peaks near the loop bandwidth, where the loop no longer suppresses it. The starved swing amplifier (vco-replica-amplifier-headroom.md) added its own noise. This is finding V3 of the review of release 0.1.

## Fix

First pass (release 0.2 repairs):

- vbp_fix reaches the loads and the swing amplifier through a 0.13 MHz low-pass to vdda. The sense loop keeps its own node, vbp_ref.
- The sense devices are 16 um2 each and the swing amplifier's pair 64 um2 a side, and the amplifier runs at its 40 uA.
- The wider tail (vco-fast-end.md) lowers the ring's sensitivity to vbn from 9.06 to 7.94 GHz/V at tt.

That brought the estimate to 14.6 ps at tt. The per-device shares of the budget then put the replica's own tail first, followed by the filter resistor, the reference branch (Xref and the sense devices) and the swing amplifier.

Second pass (runs/vco/noise-attempts.md):

- The replica is three cells in parallel, so its own tail and load noise reach the ring at a third of the power.
- The reference branch is four units in parallel at four times the current, which leaves vbp_ref in place and cuts the branch's noise power by four.
- The filter has half the resistance on twice the capacitance, with the same corner and settling time.
- The swing amplifier runs at 80 uA with a 128 um2 pair and a 256 um2 mirror.

vbn is still not filtered, because the replica follows vctl and carries about half of the control gain, so a pole there would sit inside the loop.
