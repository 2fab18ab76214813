# VCO: the swing loop turns supply ripple into a delay error

## What failed

At ss_cold about half of the ring's 20 MHz TIE is in phase with the ripple (5.1 of 7.8 ps). A
rate error shows as TIE in quadrature, so that half behaves as a delay.

## How it was seen

In ripple runs with only the ring's vdda moving (runs/supply/crossings.md), vbn carried 58 uV
that led the supply by 90 degrees. An ideal 1 nF on vbn, used only as a diagnostic, took the
in-phase part down to 1.2 ps and left the quadrature part unchanged. An ac run from vdda at
20 MHz gave the same phase on vbn. Removing the amplifier pair's junctions or tying its n-wells to
vdda had no effect. Capacitance on the replica's tail node or on rep made little difference.

## Cause

The ring's rate rises with vdda (74 MHz/V at ss_cold) because the cells' tail current and control
follower are not ideal. The replica has the same tail and follower, and its low level (rep) falls
0.16 mV behind vdda in phase. The swing amplifier integrates that error on vbn's 10 pF of tail
gates, and by a hand estimate its loop crosses unity near 27 MHz at ss_cold. The correction therefore reaches the tails a
quarter cycle late. It removes a little of the rate error and adds a delay error of about the same
size.

The same mechanism may explain the rise in vco-supply-amplifier-bias-filter.md, where the
filtered amplifier tail and the four-cell replica changed the loop's gain. That was not tested.

## Fix

None kept. 40 pF more on vbn, which by the same estimate moves the loop's crossing down by about
five, removed the delay part. It also stopped the loop from correcting any of the rate part, which grew by 1.5 to 2.2 ps,
so ss_low_passives got worse (attempt 1 in runs/supply/crossings.md). The repair lies in the
cells' rate sensitivity itself, which the swing loop cannot follow at 20 MHz.
