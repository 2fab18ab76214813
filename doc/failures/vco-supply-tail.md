# VCO: tail current follows the ring's common mode

## What failed

The largest part of the 107 ps supply TIE came from the ring's tail current sources.

## How it was seen

In the static group runs, holding each ring tail's drain-source voltage constant took 300 MHz/V off the total, while the replica's own tail gave back 105 MHz/V. In 20 MHz ripple runs the sensitivity was 500 MHz/V, higher than the static 370 MHz/V. Replacing the ring tails with ideal current sources brought a ripple run down to about 50 MHz/V.

## Cause

The loads are referenced to vdda, so the ring's common mode and the tail node follow the supply. The tail sat at 0.23 to 0.43 V over a cycle with about 0.3 V of saturation voltage, so its current rose with the supply. The replica corrects this only at dc and only for its own tail voltage (0.5 V), and its amplifier has little gain at 20 MHz. Cascoding alone did not help at first: the tail node dipped at twice the ring rate into the cascode's triode region, and how deep it dipped depended on the supply.

## Fix

- The pair is nfet_01v8_lvt at 3.6 um, which lifts the tail node to about 0.54 V at ss.
- The tail is a cascode (lvt, l=0.5) over an l=1 current source. Its gate, vcasc, comes from a 1/24 copy of the tail in each cell, so mid sits near 0.2 V at every corner.
- A 0.4 pF PMOS capacitor from the tail node to vdda holds the tail node at twice the ring rate, so the cascode's operating point no longer shapes the waveform. It goes to vdda because the tail node follows vdda at 20 MHz.
- The replica has the same pair, cascode and bias, so the swing loop still sees the ring's devices.

The tail capacitor and cascode slow the ring by about 10%; the sense resistor change in vco-supply-startup-kick.md restores most of it.
