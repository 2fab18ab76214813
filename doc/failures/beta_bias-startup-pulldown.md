# beta_bias: start-up device left on

## What failed

The first beta_bias settled at a false operating point. At tt the core carried 2.3 uA instead of
10 uA, vref was 0.28 V, and the start-up node su sat at 0.64 V, so the kick device still pushed
current into vn.

## How it was seen

An operating point of beta_bias alone at -40, 27 and 125 C (scratch deck bias_op), with the three
outputs loaded by diode-connected PMOS, printed the core nodes and the supply current.

## Cause

su was pulled down by one nfet_01v8 w=0.42 l=20 with its gate on en. That device carries about
5 uA at 1.8 V, more than the 2 to 3 uA the sense mirror could return once the kick had moved the
core off its intended point, so su never rose and the kick never stopped.

## Fix

The pull-down became a stack of long devices (now eight of l=10, see
beta_bias-long-nmos-bin.md) carrying well under 1 uA, against 10 uA from the sense mirror. su now
sits within 20 mV of vdda in operation at every corner and temperature end, and the kick device
is off. Start-up from a supply ramp and from en was then checked at tt, ss and ff, each at -40, 27
and 125 C (scratch deck bias_start): vref passes 0.65 V within 1.3 us of the ramp start in every
case, and the current after en is cycled matches the first start.
