# VCO: a lower vbp_fix filter corner settles too slowly

## What failed

Doubling both the resistor and the capacitor of the vbp_fix low-pass (370 k and 12.8 pF, 34 kHz) took the bias total of the noise budget from 13.29 to 10.13 ps at tt, but it makes vbp_fix settle four times more slowly after a start.

## How it was seen

The model bench's bias .noise deck, rerun at tt with the gains of the baseline run (runs/vco/noise-attempts.md). The settling time follows from the time constant, 4.7 us against 1.2 us, so about 24 us against 6 us. No bench starts the VCO from en low, so none would have flagged it.

## Cause

Everything behind the filter falls with the product RC, and so does the start-up settling. The sequencer gives the bias 2 us before the trim and band searches, and the band search needs vbp_fix settled.

## Fix

The filter keeps its 0.13 MHz corner with half the resistance (92 k) on twice the capacitance (12.8 pF). Above the corner the resistor's own noise density goes as the square root of 4kT/R over C, so its noise power falls by two and settling is unchanged. The reference branch's noise was cut at its source instead (four units at four times the current).
