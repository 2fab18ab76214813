# VCO frequency drifts with temperature after the band search

## What failed

The second review's case: the band is picked once at start-up and the die then warms or cools. With vbp_fix taken from a diode fed by the 10 uA of beta_bias, code 16 at vmid (tt process, 1.8 V) ran at 0.83 GHz at -40 C and 1.29 GHz at 125 C, 55% apart. A band picked cold would need vctl about 1 V above vmid when hot, far outside the pump's range, so lock would be lost. The review predicted the opposite sign (a fall of over 30% from load mobility); the simulation shows a rise.

## How it was seen

Scratch ring decks at tt process with the temperature overridden to -40 and 125 C, vctl at vmid, code 16. An ideal constant 10 uA in place of beta_bias still gave +30%.

## Cause

The ring's rate goes roughly as current over swing. The swing is the reference diode's Vsg, which falls by about 0.25 V from -40 to 125 C as |Vtp| falls, while the beta_bias current is PTAT and rises 42%. Both push the rate up when hot. Mobility loss does not win at this bias.

## Fix

The replica now sets the reference diode's current to its own Vsg over a res_high_po resistor: a small amplifier holds the resistor's lower end at vbp_fix and mirrors the resistor current into the diode. Current and swing then fall together, and the rate stays near 1/(R C). beta_bias still biases the two amplifiers.

The check is kept as the vco_drift bench: the band is picked by the start-up rule at one temperature end and the vctl for 1.0 GHz is found at the other, in both directions. drift_margin_mv was 301 mV at tt and 141 mV at ss with this fix alone; with the supply fixes (vco-supply-*.md) it is 420 mV at tt, 370 mV at ss and 394 mV at ff (schematic, CI run of runs/signoff/ci-release-0.1.md).

The fix has a cost. The spec corners pair slow process with 125 C and fast with -40 C, and a rate that rose with temperature had partly cancelled the process spread. The same code now runs about 1.9 times faster at ff than at ss, so the bank had to be moved slower (code 16 at 0.9 GHz at tt rather than 1.0, now 0.85 GHz) to keep ff's slowest band under 0.9 GHz.
