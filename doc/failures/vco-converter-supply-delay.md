# diff_to_cmos: slow converter whose delay follows the supply

## What failed

With the VCO fixed, most of the remaining supply TIE came from diff_to_cmos and the clock buffer.

## How it was seen

Ripple runs that measured the delay from the tap crossing to clk_int and from clk_int to clk_out, and a static bench of the converter alone driven through 2 k from 1 GHz sources. The self-biased complementary amplifier took 320 to 400 ps, drew 50 uA, and its delay moved 2 to 4 ps for 10 mV on vdda and input together.

## Cause

The ring's outputs sit 0.2 to 1 V below vdda, so the PMOS half of the complementary amplifier was nearly off. The NMOS half ran starved, the amplifier's output slewed slowly, and the first inverter switched on a slow edge. Delay modulation scales with delay.

## Fix

diff_to_cmos is now an nfet_01v8_lvt pair with the same 1.5 um gates, a PMOS mirror load and a resistor-biased tail, followed by the two inverters. It takes 140 to 180 ps and 0.20 to 0.29 mA, and its delay moves 0.7 to 1.1 ps for 10 mV. The PMOS converter dummies in vco are gone and the NMOS ones are low-threshold, to match its input. The clkbuf_16 on vddd still moves 1.2 to 2.5 ps for 10 mV and is left as the kit draws it.
