# Output buffer: clkbuf_16 delay follows both supplies

## What failed

The supply bench gave 28.37 ps at ss_cold and 20.72 ps at ss_low_passives, against 20 ps. About a
third of the 20 MHz TIE amplitude at clk_out came from diff_to_cmos and the clkbuf_16 after it.

## How it was seen

Ripple runs with diff_to_cmos on its own vdda source and the ripple on one supply at a time
(runs/supply/crossings.md). At ss_cold clkbuf_16 added 2.4 ps with ripple on vddd alone. With
ripple on the converter's vdda alone, it added 1.2 ps more at clk_out than the converter showed at
clk_int.

## Cause

clkbuf_16 is two stages with high-threshold PMOS devices and takes 218 ps at ss_cold. Its delay
moves by about 1% for 10 mV on vddd. The rising edge at clk_out is pulled down in its first stage
by a weak NMOS whose gate sits at clk_int's high level. That level is vdda, so the converter's
supply also sets the buffer's delay.

## Fix

The output buffer is now sky130_fd_sc_hd__clkinv_16 in hazel_pll and in the vco and supply
benches. It is one stage, and its rising output edge follows clk_int's falling edge, whose low
level is vss. At ss_cold its share fell to 1.89 ps on vddd and 1.50 ps on the converter's vdda.
clk_out is now the inverse of clk_int, and with out_en low it parks low.

clkinv_16 pulls down through 6.7 um of NMOS against 24 um of high-threshold PMOS, so it stretches
clk_out's high time. With the converter unchanged the duty reached 55.22% at ss_low_passives,
against 45 to 55%. The converter's last PMOS (Xi2p) went from 4 to 6 um, which keeps clk_int
high longer. The supply bench then gave 45.92 to 50.68% over tt, ss, ff and the four crossings.
With both changes the TIE at ss went from 14.93 to 12.74 ps and at ss_low_passives from 20.72 to
19.44 ps (runs/supply/crossings.md).
