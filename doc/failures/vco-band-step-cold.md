# VCO: band step over 4% at ss and -40 C

## What failed

At ss, 1.71 V, -40 C with high passives the largest step between adjacent band codes at vmid was 4.94%, against the 4% row (vco_band_step). Every step that sets bit 0 was large (4.93% from code 0 to 1, 4.54% from 2 to 3, 4.23% from 4 to 5), and every step that clears it was small. The same bank gave 3.36% at ss and 125 C.

## How it was seen

The vco bench at the crossing ss_cold (runs/crossings/vco.md), then short runs of codes 0, 1, 2, 4, 8 and 16 at vmid at ss and -40 C and at ss and 125 C in a development deck built on the bench's circuit. The bit weights in period were 40.1, 65.5, 126.3, 248.0 and 487.5 ps at -40 C, against 27.6, 55.0, 111.5, 224.2 and 446.2 ps at 125 C. Bit 0 weighed 0.61 of bit 1 cold and 0.50 hot.

## Cause

The PMOS ties that hold an off plate at its ring node load the node with their gate, but only while the node is above |Vtp|. At -40 C |Vtp| is higher and the swing reaches down to 0.38 V (vbp_fix) against 0.70 V at 125 C, so a tie conducts for less of the cycle and costs its bit less. The plates of the low bits were drawn larger to make up for the ties at tt and ss, so cold they were too heavy. Bit 0 suffered most, because it had two ties (bottom plate and middle node of its two series plates) for half the weight of bit 1.

Two checks ruled out the other suspects. Switches of twice the width left bit 0 at 0.60 of bit 1 at -40 C, so the switch resistance does not set the weights. With the ties replaced by 1 GOhm resistors bit 0 weighed 0.74 of bit 1 at both temperatures.

## Fix

- Bit 0 is one plate of 1.45 um with one tie, and only stage 1 switches it: stages 2 and 3 get band0 tied to vss. The three stages stay one cell. For its weight bit 0 then has two thirds of bit 1's ties rather than four times as many, and it follows bit 1 over temperature (1.21 times heavier cold than hot, against 1.19 for bit 1).
- The plates of bits 1, 2 and 3 are 1.14, 1.105 and 1.085 um (1.19, 1.13 and 1.10 before), sized so the largest step is about the same at -40 C (fast end) and at 125 C (the step into bit 4).
- One off-state tie on each output (Xfillp, Xfilln) replaces the middle-node tie of the old bit 0, so the slowest band at ss, 125 C with low passives stays under 0.9 GHz at the top of the pump's range.

The figures of the fix at every corner and crossing are in runs/vco/crossings-attempts.md. The fast end sets a floor on the step at ss and -40 C. With a perfectly binary bank the step from code 0 to 1 is the bank's span over 31 codes, about 3.75% of the period there, so the row holds with little room at that crossing.
