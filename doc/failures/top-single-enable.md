# hazel_pll: one enable for the bias, the VCO and the divide-by-2

## What failed

hazel_pll had a single en, wired to beta_bias, the VCO's replica and ilfd_bias. The trim search
needs the VCO stopped and the divide-by-2 free-running, and with one enable that state does not
exist. With en low the divide-by-2 loses its tail current and stops with the VCO. With en high
the VCO injects, the divide-by-2 follows it anywhere from 0.45 to 1.6 GHz, and every trial of
the search counts the VCO rather than the divider's own rate. Standby could not stop the
divider and the converters while keeping the bias either.

## How it was seen

By reading the netlist against the sequencer, which already drives bias_en, vco_en, ilfd_en,
scl_en and out_en. The ilfd bench had hidden it, because its free-running deck holds the
injection inputs at vdd from sources instead of running the top netlist.

## Cause

Only the VCO was planned to get an enable of its own, and it was not drawn either.

## Fix

hazel_pll now has bias_en (beta_bias), vco_en (the VCO), ilfd_en (ilfd_bias), scl_en
(scl_to_cmos) and out_en (diff_to_cmos) in place of en. The converters got enables for this
(scl_to_cmos-idle-mid-rail.md, diff_to_cmos-tail-triode.md). The trim search now runs on the top
netlist with vco_en low in the trim_top bench, and picks the same code as the ilfd bench at tt,
ss and ff (runs/top/trim-search.md).

With only bias_en high the top still draws 172.9 uA at tt and 275.2 uA at ss. Most of it is in
blocks whose insides were not changed here: beta_bias, ilfd_bias with ilfd_en low, the loop
filter's preset and the pump's bias (runs/top/trim-search.md).
