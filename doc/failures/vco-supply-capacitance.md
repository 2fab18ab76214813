# VCO: bias nodes with capacitance to vss

## What failed

After the tail and follower fixes the VCO still added about 4 ps of 20 MHz TIE at ss, in phase with the ripple rather than in quadrature as a frequency error would be.

## How it was seen

Ripple runs at ss with diff_to_cmos and the buffer on a quiet supply, so that only the VCO's share reached the output. vdda - vbp_fix carried 1.8% of the ripple, 90 degrees out of phase. Adding capacitance from vbp_fix to vdda, or from the tail node to vdda, or halving the cascode's drain junction, each cut the in-phase part.

## Cause

A node that should follow vdda but has capacitance to vss draws a current proportional to the supply's slope. On vbp_fix that current flows through the reference diode and moves the fixed loads' Vsg; on the tail node it adds to the pair's current. Both modulate the rate with dV/dt, which shows as TIE in phase with the ripple.

## Fix

- Xcfix, a 0.8 pF PMOS capacitor from vbp_fix to vdda in the replica.
- The tail capacitor to vdda (see vco-supply-tail.md) outweighs the tail node's junctions to vss.
- The cascode's drain fingers share diffusions, which halves its junction on the tail node.

With these the VCO's own share at ss is about 1.4 ps, mostly in phase.
