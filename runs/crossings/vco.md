# vco bench at the crossings

The vco bench was run once at each of the four crossings of runs/crossings/trim_top.md on commit
cb943ee, on the schematic, through `make -j 4 -k crossings` (command in runs/crossings/run-time.md), for example
`signoff sim benches/crossings.toml vco --corner ss_cold --samples 0 -j 1 --out build/crossings/vco/ss_cold`.
The four runs went side by side on the shared machine. The VCO's tap stage now drives the
divide-by-2's clock pair through its 52 fF coupling capacitors.

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| cover_low_ghz (vco_cover_low, at most 0.9) | 0.4995 | 0.7918 | 0.8821 | 0.4798 |
| cover_high_ghz (vco_cover_high, at least 1.1) | 1.3952 | 1.9516 | 1.8153 | 1.6560 |
| overlap_pct (vco_band_overlap, at least 25) | 562.4 | 954.0 | 629.3 | 1461.1 |
| step_pct (vco_band_step, own, at most 4) | 3.92 | 3.80 | 3.17 | 3.57 |
| kvco_ghz_per_v (vco_gain, own, -0.75 to -0.35) | -0.5113 | -0.6271 | -0.3897 | -0.8056, missed |
| loaded_low_ghz (vco_loaded_low, own, at most 0.9) | 0.4578 | 0.7038 | 0.7787 | 0.4503 |
| loaded_high_ghz (vco_loaded_high, own, at least 1.1) | 1.1381 | 1.5884 | 1.4755 | 1.3600 |
| f16_ghz | 0.7827 | 1.2448 | 1.2490 | 0.8405 |
| band_code at 1.0 GHz, lock_vctl_v | 6, 0.9075 | 31, 0.8995 | 31, 0.9226 | 8, 0.9800 |
| ota_tail_ua, bias_tail_ua | 57.56, 4.07 | 102.16, 7.68 | 110.22, 7.73 | 58.15, 4.23 |
| cpu_s | 149.9 | 125.5 | 137.4 | 157.0 |

One own row is missed. At ff_high_passives the gain at the lock point is -0.8056 GHz/V, 7% past
the -0.75 GHz/V end of its range. Every other row is met at every crossing.

## Against release 0.2

On commit c50b593 (runs/vco/crossings-attempts.md, attempt 2) the gain was -0.5171, -0.6314,
-0.3913 and -0.7976 GHz/V, with bands 7, 31, 31 and 9. The ring is now up to 2% slower at the fast end
(cover_high at ss_cold 1.3952 against 1.4268 GHz), and the lock moves one band faster at ss_cold
and ff_high_passives. The gain at ff_high_passives moved from -0.7976 to -0.8056 GHz/V with it.
Between the two commits the tap stage gained the divide-by-2's coupled input and the bench itself
changed, and we did not separate the two.

Two ends have little room:

- vco_loaded_high at ss_cold is 1.1381 GHz, 3.5% over its 1.1 GHz (1.1582 GHz before).
- vco_cover_low at ss_low_passives is 0.8821 GHz, 2% under its 0.9 GHz, and 1.0 GHz lies in band
  31, the slowest band, at ss_low_passives and ff_hot_low.

## The gain at ff with high passives

The cause is in doc/failures/vco-gain-passives.md. The fixed part of the ring's load current goes
as 1/R of res_high_po and the control device's transconductance does not, so the gain at the lock
point rises with the resistor corner. The spread of the gain over these crossings is 2.07 to 1
(-0.8056 against -0.3897), against the row's 2.14, so it is the centring and not the spread alone
that misses.

Three attempts are recorded in runs/vco/crossings-attempts.md. The narrower control device of
attempt 1 gave -0.7732 GHz/V here and took ss_low_passives to -0.3574. The degenerated control
device of attempt 3 met the row with -0.6125 GHz/V in development runs (not through signoff, not
committed), with a spread of 1.66 to 1, but narrowed every band's tuning until the cover ends at
ss and ss_low_passives had almost no room, so it was not kept. The row is therefore not shown out
of reach. Its best figure is -0.6125 GHz/V from attempt 3, and the current circuits give
-0.8056 GHz/V. The repair, a control path whose transconductance follows 1/R planned together with
the bank's span, is left for release 0.4.
