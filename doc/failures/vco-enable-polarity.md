# Replica amplifier tail switched off by enable

## What failed

With the first vco_replica, the ring stopped at ff: vbn settled at 0.62 V, both outputs sat at vdda and the VCO drew 78 uA.

## How it was seen

Scratch ring deck at ff, vmid, codes 0, 16 and 31: no crossings of the tap pair. The same deck at tt and ss oscillated.

## Cause

The PMOS switch in series with the swing amplifier's tail was gated by en, so it was off whenever the VCO was enabled. At tt and ss leakage through the switch was enough to bias the amplifier; at ff and -40 C it was not.

## Fix

The switch (and the one in the bias amplifier added later) is gated by the inverted enable, enb. All three corners then start from the operating point.
