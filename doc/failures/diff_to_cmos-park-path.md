# diff_to_cmos: parking the output low kept 0.15 mA flowing

## What failed

The first out_en held amp low with an NMOS. With out_en low the cell still drew 148 uA at tt.

## How it was seen

The trim_top bench's operating point of the converter with out_en low and both inputs at vdd,
the state the stopped ring leaves, printed out_off_ua = 148.23.

## Cause

With the inputs at vdd both input devices are on. Current ran from the load diode through the
inp device to the shared tail node, back through the inn device into amp, and through the park
device to vss. Cutting the tail does not open that path.

## Fix

amp is now held high by a PMOS from vdda, so both ends of the path sit at vdda and out (and
clk_out) parks high. The cell then draws 0.0009 uA at tt, 0.016 uA at ss and 0.0002 uA at ff.
