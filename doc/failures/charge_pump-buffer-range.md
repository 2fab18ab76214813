# charge_pump: idle branch not held at the top of the range

## What failed

The first idle-branch buffer, an NMOS-input pair with a PMOS mirror load, let vdum fall behind
vctl near the top of the working range. With the pump idle, vdum - vctl was -91 mV at 1.35 V
(tt), -33 mV at 1.26 V (ss) and -148 mV at 1.44 V (ff), against a few mV at mid-supply.

## How it was seen

Operating points of the idle pump with the real beta_bias, vctl stepped from 0.45 V to 1.44 V at
tt, ss and ff (scratch deck cpbuf).

## Cause

The mirror diode of the load sits one PMOS gate-source drop below vdda, about 0.75 V with this
kit's 1.0 V PMOS threshold. Once the input common mode passes about 1.2 V the input device on
the diode side leaves saturation and the buffer loses its gain. Each switch edge then shares
charge between vctl and a node some 0.1 V away, which matters because at ff the loop locks near
the top of the range.

## Fix

The buffer became a folded cascode: the input pair's drains now sit about 0.25 V below vdda on
PMOS sources, PMOS cascodes fold the current down to an NMOS mirror, and vdum is taken at the
mirror output. vdum - vctl is now within -12 mV to +11 mV from 0.45 V to vdd - 0.45 V at tt, ss
and ff. The cascodes take their gate from the base segment's switched cascode line, so the
buffer turns off with en.
