# pump: static offset from the pfd's output paths

## What failed

The whole loop settled with the divider about 75 ps ahead of the reference at tt, and the pump
bench gave offset_ps = -39.3 at tt (samples -56 to -24 ps) with the up/down current mismatch at
0.11%. A detector and pump of this kind should leave a few picoseconds.

## How it was seen

The pump bench, then a scratch harness (build/work/offset2) that runs the bench's deck with 0 V
probes in series with the four steering switches and integrates each switch's charge over one
reference cycle. At the balance skew (-39.3 ps, tt) it gave:

| side | flip-flop pulse (ps) | switch charge / idle current (ps) | difference (ps) |
|---|---|---|---|
| up (Xnsw) | 330.5 | 352.9 | +22.3 |
| down (Xpsw) | 371.9 | 354.8 | -17.0 |

So the up pair delivers the charge of a pulse 22 ps wider than the flip-flop's and the down pair
that of a pulse 17 ps narrower. Further runs located this in the pfd's output waveforms:

- The pump alone, driven by ideal complementary ramps of equal width on both sides, balances at
  -4.2 ps with 60 ps edges and -8.4 ps with 120 ps edges.
- The same pump driven by sources that replay the recorded up, upb, dn and dnb waveforms gives the
  same net charge as the real pfd (+0.09 fC a cycle at -39.3 ps), so the drivers' output
  impedance plays no part.
- Lowering the switch thresholds (nfet_01v8_lvt switches, the PMOS switches' body on xp) moved
  the offset by less than 3 ps. Changing only the pfd's output stages moved it from -87 to +7 ps
  (runs/pump/offset-attempt-1.md and offset-attempt-2.md).

## Cause

Each switch pair conducts according to the timing between its true and complement gate signals,
and the pfd makes those two signals through different paths: two inverters (up, dn) and a pass
gate plus an inverter (upb, dnb). The up pair's main switch is on the inverter path, the down
pair's main switch (dnb) on the pass-gate path. Any difference between the two paths therefore
widens one pair's window and narrows the other's, and the difference counts twice in the offset.
The minimum pass gate is faster than inv_1 on the edges that matter, which gives the -39 ps. A
pass-gate length that balances tt (l=0.4) leaves +41 ps at ss, so delay matching alone is not a
fix.

## Fix

Both output paths were rebuilt in pfd (runs/pump/offset-attempt-3.md and offset-attempt-4.md).
Measurement of each pair showed that the up pair starts when upb leaves vdda and stops when up
leaves vdda, so its window is set by two falling edges of different paths. dnb now comes through
three inverters and dn through the pass gate and two inverters, so both pairs start on the
pass-gate path and stop on the inverter path. On the up side the pass gate was replaced by two
inv_1, so that both edges which set the up window pass an inv_1 rising output and an inv_2 falling
one. charge_pump is unchanged.

The pump bench now gives -0.6 ps at tt, +11.7 ps at ss and +4.0 ps at ff (-39.3 ps at tt before).
pfd_reset still holds vctl (held_mv 0 at every corner). Two things still miss our design target of 10 ps: ss at
+11.7 ps, and the five tt samples (-1.9 to +23.2 ps, sigma 9.2 ps against 14.7 ps before), whose
centre sits about 13 ps above the nominal run.
