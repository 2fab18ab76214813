# loop_filter: preset switch too weak at ss

## What failed

With preset high, vctl had not reached vmid after 20 us at ss: it stood at 0.954 V against a vmid
of 0.859 V. At tt it took 17 us to come within 5 mV.

## How it was seen

The preset scratch deck starts vctl and the R1-C1 node at 0 V, raises preset at 100 ns and
measures vctl against vmid at 20 us and the last time the error exceeds 5 mV.

## Cause

The transmission gate was nfet_01v8 w=1 l=0.5 and pfet_01v8 w=2 l=0.5. At mid-supply the PMOS
sees about 0.9 V of gate drive against a threshold near 1.0 V, so it is nearly off, and the NMOS,
with its source near 0.85 V and body effect, has little overdrive at ss.

## Fix

The NMOS became nfet_01v8_lvt w=4 l=0.5 and the PMOS w=4 l=0.5. vctl now settles within 5 mV in
7.1 us at tt, 9.5 us at ss (125 C) and 5.2 us at ff, from 0 V. The leakage from vctl with preset
low stays near 12 pA at 125 C at every corner, against the 1 nA limit.
