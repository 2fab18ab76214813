# pump offset, attempt 2: pfd output timing

These runs changed only the pfd's output stages, using the scratch harness from attempt 1 (the
bench's deck and charge measurement, secant search). The pump bench was not run on them.

Run: `python3 build/work/offset2/bal.py CORNER TAG - PFD_FILE GUESS_PS`

| variant | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| committed | -39.3 | | |
| all output inverters one size up (inv_1 to inv_2, inv_2 to inv_4) | -20.4 | | |
| same, pass gates doubled | -55.1 | | |
| down outputs only one size up | -54.3 | | |
| inv_4 and inv_8 outputs, pass gates x4 | -87.2 | | |
| pass gates l=0.25 | -16.0 | | |
| pass gates l=0.4 | +6.5 | +41.5 | -11.3 |
| up side behind an extra inverter, up through the pass gate | -45.8 | | |
| cross-coupled minimum inverters between upa/upc and dna/dnc | -1.4 | -10.3 | no pulses |
| same, weaker (w=0.42 both) | -9.3 | | no pulses |
| same, w=0.42 l=0.3 | -16.2 | | |
| cross-coupled minimum inverters between up/upb and dn/dnb | -37.6 | | |
| overlap by design: up = q or q delayed, upb = nand, dn = and, dnb = nor | -52.4 | | -37.7 |

The output stages move the offset by tens of picoseconds either way, so the offset is set by the
pfd's output timing. A pass gate slow enough to balance tt (l=0.4) leaves +41 ps at ss because it
does not track the inverters. The cross-coupled pairs align true and complement at tt and ss, but
they fight the flip-flop output through the pass gate, add over 100 ps to clock-to-output and stop
toggling at ff. None of these is kept.
