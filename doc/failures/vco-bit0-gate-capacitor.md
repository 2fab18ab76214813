# VCO: band bit 0 did not track the MIM bits over corners

## What failed

The largest band step reached 6.10% at ss against the 4% the plan allows, because bit 0 weighed only 0.28 of bit 1 there. Bits 1 to 4 were not binary either, so the steps at codes 4, 8 and 16 were larger than the LSB even with bit 0 at full weight.

## How it was seen

Periods at vmid of codes 0, 1, 2, 4, 8 and 16, run at tt and ss. The weights of bits 0 to 4, in period, were 1 : 3.6 : 8.2 : 17.1 : 34.7 at ss and 1 : 2.0 : 4.6 : 9.8 : 19.9 at tt. A first repair with a wider gate capacitor made code 1 slower than code 2 at ff.

## Cause

Bit 0 was an NMOS gate capacitor and bits 1 to 4 were MIM plates. The kit's MIM corners move the plates by about +30% at ss (high capacitors) and -24% at ff, and the gate capacitor barely moves, so no single size was right at every corner. Each bit also has one tie device, whatever its plate count. The tie's junction and gate load the ring in the bit's off state and take about 0.6 fF off every bit, which is a fifth of bit 1 but only a fortieth of bit 4.

## Fix

- Bit 0 is two MIM plates in series, 1.51 um each, with a tie on the bottom plate and one on the middle node. It weighs 0.50 of bit 1 at ss, 0.47 at tt and 0.39 at ff.
- The plates of the lower bits are drawn larger to make up for their ties: 1.19 um for bit 1, then 1.13, 1.10 and 1.085 um. Per plate the bits then weigh within 2% of each other at tt and ss.

In the on state the middle node of bit 0 has no dc path except the off tie. Its potential moves only the small junction of that tie, which is in series with 5 fF of plates. The supply bench at ss runs band 7, with bit 0 on, and its 100-edge TIE came to 12.02 ps against 11.86 ps before the repair, so no drift of the size seen with floating plates shows in that window. A 600 ns quiet run at ss, code 1 (bit 0 alone on), vctl at vmid, in a short deck under build/dev, read 1218.90 MHz in the first 50 ns window, 1219.09 MHz at 200 ns and 1219.10 MHz at 550 ns: 0.02 MHz over the last 350 ns, against 0.3 MHz per 100 ns with the floating plates.
