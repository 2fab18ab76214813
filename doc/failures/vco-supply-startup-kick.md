# VCO: start-up kick left on in the load bias

## What failed

The supply bench missed supply_jitter by a factor of five (107 ps at ss). Part of it came from the replica's load bias: its start-up pair, gated by en, stayed on while the VCO ran.

## How it was seen

Static runs at tt, code 10, with vdda and vctl raised together by 50 mV and one group of devices at a time shifted back to its old potentials. Shifting the replica's bias devices took 240 MHz/V off the 370 MHz/V total. An operating point showed 3.1 uA in the kick against 10 uA in the sense resistor.

## Cause

The kick was two long NMOS from vbp_fix to vss with their gates on en. Both sat in triode, so their current followed vbp_fix and with it vdda, and it added to the reference diode's current. The diode's Vsg then moved with the supply, and every fixed load in the ring with it.

## Fix

Xkick now has its own gate, start, which a weak PMOS pair pulls up while en is high and Xstart_dn pulls down as soon as sense_gate rises. Once the bias loop runs the kick carries only leakage. The sense resistor went from l=110 to l=80 to restore the diode current the kick had supplied. The pull-up is two l=10 devices, because w=0.42 l=20 has no valid model bin at ss (see beta_bias-long-nmos-bin.md). A start from en low was run once at ss, tt and ff: the ring is within 0.2% of its final rate 1.0 to 1.2 us after en rises.
