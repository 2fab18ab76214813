# ilfd_bias: an NMOS replica does not track the ring over temperature

## What failed

The first adaptive bias compared the gate voltage of an NMOS diode at a current mirrored from
iref with vref. With beta_bias in place, the free-running rate at trim code 8 still moved from
0.37 GHz at -40 C to 0.59 GHz at 125 C (tt).

## How it was seen

Scratch free-running runs of ilfd_bias and ilfd_core with beta_bias at the seven corner and
temperature cases.

## Cause

Two things added up. The iref from beta_bias is PTAT (8.7, 10.2 and 12.3 uA at -40, 27 and
125 C at tt), which cancels most of the NMOS threshold drift, so the replica gate moved only
-0.2 mV/K. And the ring's rate is set by its PMOS loads: at a fixed current it runs 17% slow at
-40 C and 18% fast at 125 C.

## Fix

The replica is a wide PMOS diode at 5 uA. Its gate voltage rises about 1.4 mV/K and falls with
a slow PMOS, and the comparison pair (12.5 uA tail) subtracts current from the output as it rises
above vref. At code 8 the rate is now 0.512, 0.507 and 0.553 GHz at -40, 27 and 125 C (tt), and
the spread over process and temperature is 0.43 to 0.59 GHz, inside the trim range.
