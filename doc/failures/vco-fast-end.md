# VCO: no room at the fast end for layout parasitics

## What failed

Band code 0 at vctl 0.45 V ran at 1.2315 GHz at ss, and with 10 fF more on every ring node it fell to 0.998 GHz, below the 1.10 GHz the cover row needs. At tt the search locked in band 8 or 9, so a slower extracted ring would have run out of faster bands first.

## How it was seen

Two points of the vco bench deck at ss (code 0 at 0.45 V and code 31 at 1.26 V), with and without a 10 fF capacitor on each of the six ring nodes.

## Cause

About 42 fF sits on each ring node at code 0, most of it in the two divider clock gates, the converter input, the tap wire and the bank's off-state junctions, none of which scales with the stage. The extra 10 fF is a quarter of that.

## Fix

The pair, the tail and its cascode, and the loads of every stage and of the replica are a quarter wider (0.26 mA a stage at tt). The fixed load stays, so the ring gets faster. In the vco bench code 0 at 0.45 V now runs at 1.4184 GHz at ss, and at 1.164 GHz with the extra 10 fF. At tt, code 16 runs at 0.9891 GHz at vmid and the search picks band 15 (runs/vco/repairs-release-0.2.md). The VCO draws about 0.2 mA more.
