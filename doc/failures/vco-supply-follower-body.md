# VCO: control follower loses part of vctl to body effect

## What failed

With vctl following vdda, as the loop filter makes it, the control devices still saw part of the supply ripple.

## How it was seen

In the static group runs (see vco-supply-startup-kick.md), moving the follower's body with the supply took 67 MHz/V off the total. In 20 MHz ripple runs the shift node followed vdda at 0.83 while vctl followed at 0.98.

## Cause

The nfet_01v8_lvt follower had its body on vss with its source near 0.3 V. Body effect gives a source follower a gain of about 0.85, so the shifted gate moved less than vctl and the control devices' Vsg changed with the supply.

## Fix

The follower's body is tied to its source, in an isolated p-well inside deep n-well, in every cell and in the replica. Its sink is cascoded from vcasc, so the follower's current no longer moves with the shift node. The shift node now follows vdda at 0.97 at the ss lock point, of which 1.5% is lost already on vctl through the filter's divider.
