# charge_pump: dead bias state

## What failed

The first charge_pump came up with no current: vbn was 0.13 V, vbpc 1.42 V and the PMOS source
fingers had no drop across them.

## How it was seen

An operating point of the pump with the real beta_bias (scratch deck cp_dc) at tt.

## Cause

The NMOS reference is fed through a PMOS cascode whose gate is vbpc, and vbpc was made by an NMOS
sink whose gate was vbn. With vbn at zero, vbpc rises to vdda, the cascode cuts off the NMOS
reference and vbn stays at zero, so the zero-current state is self-consistent.

## Fix

The vbpc sink now takes its gate from vbnc, which comes from a PMOS finger on iref alone and does
not depend on vbn. The pump then starts from any state. In the same pass the iref diode became a
low-voltage cascode stack, because the plain diode sat at 1.1 V source-drain against 0.25 V for
the output fingers and made Icp 7% low (46.6 uA for 50 uA).
