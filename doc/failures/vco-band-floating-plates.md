# VCO: floating band-capacitor plates drift after a start

## What failed

The ring's rate drifted upward for microseconds after every start, about 1.3 MHz in the first 50 ns and 0.3 MHz per 100 ns after 200 ns at tt. In the supply bench this drift alone gave about 10 ps of TIE over the 100 ns window.

## How it was seen

A 600 ns quiet run at tt, code 10, reading the rate in 50 ns windows and the bottom-plate nodes of the switched-off bits. The plates started near 0 V and crept upward the whole run.

## Cause

With its switch off a MIM plate's bottom node has no dc path. The ring's swing couples through the plate, and on each negative peak the switch conducts backwards and pumps the node up. The node settles logarithmically, and the junction capacitance of the switch, which sets the off-state capacitance, changes with it.

## Fix

Each bottom plate has a minimum PMOS to its own ring node, gated by the same band bit: on when the switch is off. An off bit then sits at the ring node's potential with no floating node, and the drift is gone (0.01 MHz per 50 ns in the ripple runs). The extra junctions add about 2 fF per ring node with every bit off.
