# VCO: replica amplifiers starved at ss

## What failed

Both amplifiers of the replica ran far below their design currents. At tt the swing amplifier's tail (Xotail, 40 uA by its mirror ratio) carried 6.2 uA and the bias amplifier's tail (Xbtail) 2.5 uA. At ss they carried 7.9 and 3.0 uA, and at ff 3.6 and 1.7 uA.

## How it was seen

Operating points of the vco bench deck at band code 16, vctl at vmid, with the device currents printed.

## Cause

Both pairs were standard PMOS (l 0.5, |Vth| about 0.85 V) with their wells on vdda, and both inputs sit on vbp_fix, one load Vsg below vdda (0.69 V at ss, 125 C and 0.38 V at ss, -40 C). The pair's source then sat within 70 mV of vdda and the tail mirror was in triode.

## Fix

- Both pairs are pfet_01v8_lvt, each in its own n-well tied to its source, with 64 um2 (swing amplifier) and 8 um2 (bias amplifier) a device.
- The mirrors under the pairs and the sense devices are nfet_01v8_lvt, so the pair drains stay below the gate plus |Vth| at -40 C, when vbp_fix is lowest.
- The tail switch Xcut is wider and Xotail is four fingers of Xiref.

The tails now carry 39.0 and 5.5 uA at tt, 40.7 and 5.8 uA at ss and 39.8 and 5.6 uA at ff (-40 C) in the operating point. At ss and -40 C, a crossing outside the corners, they carry 28.8 and 4.1 uA, because iref itself is 7.4 uA there. Both keep their share of iref (3.9 and 0.55) at every point we ran. The replica loop settles a 20 mV step on vctl in about 10 ns at tt, ss, ff and ss at -40 C, with no ringing.
