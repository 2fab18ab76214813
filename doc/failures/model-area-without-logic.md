# Area estimate without the logic

## What failed

The model bench's area_estimate figure (0.0524 mm2 in the CI run of release 0.2) counted the
devices of hazel_pll and the kit cells it instantiates, but not the start-up, calibration, lock
and spread logic, which is part of the IP. The row looked 5% over its 0.05 mm2, where the IP as a
whole is about 40% over.

## Cause

model/area.py walked the SPICE hierarchy under hazel_pll only. The logic is SystemVerilog and has
no netlist until it goes through the stock flow (release 0.4), so nothing counted it.

## Fix

The estimate adds the cell area of a plain yosys synthesis of rtl/ to sky130_fd_sc_hd, 17606 um2
for hazel_logic on the release 0.2 RTL, and prints it as area_logic_mm2 beside
area_analog_mm2. The row's figure became 0.0700 mm2 on the release 0.2 circuits. A test
synthesises two flip-flops and expects two dfrtp_1 cells (2 x 25.02 um2), and a missing yosys,
library or source fails the figure. The flow's placed area will replace the synthesis figure.
