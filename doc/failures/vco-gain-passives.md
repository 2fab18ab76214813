# VCO gain follows the resistor corner

## What failed

At ff, 1.89 V, -40 C with high passives the gain at the lock point was -0.794 GHz/V (band 9), over the -0.75 GHz/V end of the vco_gain row. At ss, 125 C with low passives it was -0.391 GHz/V, near the other end. The loop rows are sized for Icp x Kvco from 0.7 to 1.5 of nominal, so the row spans 2.14 to 1, and the bank's own spread over the corners and crossings is 2.03 to 1.

## How it was seen

The vco bench at the four crossings (runs/crossings/vco.md) beside the signoff corners. The passive corner alone moves the gain by about a third: -0.526 GHz/V at ss against -0.391 at ss with low passives, and -0.622 at ff against -0.794 at ff with high passives. The sheet resistance of res_high_po moves by the same ratio, 1.34 from low to high. Two development runs at ff, 1.89 V, -40 C on commit c50b593 split the passives: with high resistors and low capacitors the gain at the lock point was -0.785 GHz/V (band 19), with low resistors and high capacitors -0.609 GHz/V (band 17).

## Cause

The replica sets the fixed part of the load current, the diode's and the biased device's, to a Vsg over the res_high_po resistor, so it goes as 1/R and the ring's rate as 1/(R C) over temperature. The control device's transconductance is set by the PMOS alone. At the lock point the ring runs 1.0 GHz whatever the band, so Kvco is about f times gm of the control device over the tail current. With high resistors the fixed current is smaller, the control device is a larger share of the tail and the gain rises, and the band search only moves the lock to a faster band. The capacitor corner only moves the band.

## What was tried

- A uniform cut of the control width (0.625 to 0.58 um in the stages and the replica) gave -0.773 GHz/V at ff with high passives and -0.357 at ss with low passives (runs/vco/crossings-attempts.md, attempt 1). The cut lowers the gain almost in proportion where the fixed current dominates (low resistors) and much less where the control device carries a large share (high resistors), so the spread grew to 2.16 to 1. It was dropped.

## Status

Not mended in this release. A control path whose transconductance follows 1/R would take the resistor out of the ratio, for example a converter that turns vctl into a current on a res_high_po resistor and mirrors it into the control devices, with the same path in the replica. Development runs with about 1.5 kOhm of res_high_po in the source of each control device (runs/vco/crossings-attempts.md, attempt 3) brought the spread down from 2.04 to 1.66, but every band then tuned over a narrower range and the cover ends at ss_low_passives and ss had almost no room left. Either change touches the control path of the ring and the replica, the gain at the low end of the pump's range and the noise of the control path, and needs the loop and noise benches again. The row stays under crossings in signoff/pending.
