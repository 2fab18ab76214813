# beta_bias: no operating point at ss

## What failed

At ss every analysis of beta_bias returned NaN on all nodes, at -40, 27 and 125 C, and ngspice
gave up after gmin and source stepping.

## How it was seen

The bias_op scratch deck at ss. Cutting the netlist down to single devices with the ss header at
125 C showed one device alone failing: nfet_01v8 w=0.42 l=20 stops with "Fatal: Pclm =
-0.00432268 is not positive" from the BSIM4 parameter check of its bin (nshort_model.41).

## Cause

The kit's ss parameters give the bin that covers w=0.42 l=20 a negative Pclm. The start-up
pull-down stack used four such devices.

## Fix

The stack became eight devices of w=0.42 l=10, the same total length, whose bin is valid at every
corner. Long devices elsewhere in the project should avoid l=20 at w=0.42 for the same reason.
