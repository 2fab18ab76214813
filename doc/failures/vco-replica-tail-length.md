# VCO: a longer replica tail alone moved vbn

## What failed

We tried to cut the replica tail's flicker noise by drawing Xtail in vco_replica at w 22, l 2 (four times the area, same W/L) while the stages kept w 11, l 1. The tail's share of the bias noise fell by less than half, and the replica no longer set the stages' current.

## How it was seen

We reran the model bench's bias .noise deck at tt with the gains of the baseline run (runs/vco/noise-attempts.md). Xtail's share fell from 47.8 to 27.7 ps^2 and the bias total from 13.29 to 12.73 ps. At the operating point vbn moved from 686 to 661 mV.

## Cause

About 21 ps^2 of the tail's share is thermal noise, which depends on gm/I and not on area. The l 2 device needs 25 mV less gate voltage for the same current, so the stages' l 1 tails would carry less current than the replica and the ring would run slow by about 0.2 GHz.

## Fix

The replica is three cells in parallel instead, with the stages' own device size, so the stages still copy it exactly and both parts of the tail noise fall to a third in power. Lengthening the tails of the stages and the replica together kept the match in the same screening and took about 10 ps^2 more, but it changes the ring, so it was left for a later pass.
