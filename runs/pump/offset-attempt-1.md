# pump offset, attempt 1: switch thresholds in the pump

The pfd was left as committed and only the four steering switches of charge_pump were changed,
to test whether the offset comes from the switches needing gate levels near the rails.

All figures come from the scratch harness in build/work/offset2 (not from the pump bench). It
builds the bench's own deck (`pump.circuit`: real beta_bias, pfd, charge_pump and loop_filter, kit
buffers on the clocks) and finds the balance skew from the same capacitor-voltage charge, by a
secant through three runs of four reference cycles with a 10 ps step. At tt it gives -39.3 ps for
the committed circuits, the same as the bench.

Run: `python3 build/work/offset2/bal.py tt TAG PUMP_FILE - GUESS_PS`

| variant | offset at tt (ps) |
|---|---|
| committed | -39.3 |
| Xnsw, Xndu as nfet_01v8_lvt w=3 l=0.15 | -37.0 |
| Xpsw, Xpdu body on xp instead of vdda | -39.6 |
| both of the above | -37.5 |
| Xpsw, Xpdu as pfet_01v8_lvt w=8 l=0.35 | -28.4 |
| Xpsw, Xpdu as pfet_01v8_lvt w=16 l=0.35 | -10.0 |

pfet_01v8_lvt has no model bin below l=0.35. The w=16 case reaches -10 ps only because its 5.6 um2
gates slow dn and dnb so much (dn 314 ps wide against dnb 386 ps) that the down pair's timing
changes. It is no fix. Moving the thresholds by 0.1 to 0.2 V leaves the offset where it was, so
the thresholds are not the cause. The pump bench was not run on these variants.
