# pump bench: net charge and ripple against the time step, at tt

All runs are the search deck of the pump bench at commit 3fa2ff9 (real beta_bias, pfd,
charge_pump and loop_filter, kit buffers on the clocks) at tt, with the divider source moved by
`alter @vdiv_src[pulse]` and several transients in one deck. Each run lasts two reference cycles
(to 35 ns). The net charge is C1 times the change at the R1-C1 node plus C2 times the change of
vctl, from 15 to 35 ns, and the ripple is the 50 MHz component of vctl over the same cycle, which
reads about 2% below the settled value. The decks were run by hand with ngspice in a copy of the
signoff folder, without signoff's start-up file, except where the start-up file is named.

## Skew scan on the release bench's grid

Fixed 25 ps maximum step and ngspice's default chgtol, as in release 0.1 (88.9 s CPU for the 13
runs).

| skew (ps) | net charge (fC a cycle) | ripple (uV) |
|---|---|---|
| -4.0 | 0.3006 | 59.47 |
| -3.5 | 0.1391 | 40.35 |
| -3.0 | 0.5374 | 96.78 |
| -2.5 | 0.5269 | 94.78 |
| -2.0 | 0.1766 | 43.42 |
| -1.5 | 0.4976 | 90.93 |
| -1.0 | 0.0941 | 35.92 |
| -0.5 | 0.0533 | 33.85 |
| 0.0 | -0.0230 | 34.56 |
| 0.5 | -0.0047 | 33.39 |
| 1.0 | -0.0246 | 33.95 |
| 1.5 | 0.3357 | 66.70 |
| 2.0 | -0.0674 | 36.27 |

The pump's slope is about -0.055 fC/ps, so over this span the charge should fall by 0.33 fC.
At skew 0 the same deck with the start-up file gave the same -0.0230 fC in each of its cycles.

## Step settings at three skews

| step setting | charge at 0, -3, +1.5 ps (fC) | ripple at 0, -3, +1.5 ps (uV) | CPU s |
|---|---|---|---|
| fixed 25 ps | -0.0230, 0.5374, 0.3357 | 34.56, 96.78, 66.70 | from the scan |
| fixed 5 ps | 0.0499, 0.2129, -0.0301 | 33.35, 47.33, 33.62 | 51.7 |
| fixed 2 ps (skew 0 only) | 0.0428 | 33.09 | 48.4 |
| chgtol 1e-18, 200 ps maximum | 0.0794, 0.2395, 0.0196 | 34.66, 50.95, 32.68 | 15.3 |
| chgtol 1e-18, trtol 1, 200 ps maximum | 0.0393, 0.2011, -0.0426 | 32.92, 45.80, 34.05 | 31.8 |
| chgtol 1e-19, 500 ps maximum | 0.0407, 0.2251, -0.0424 | 32.85, 48.61, 34.27 | 19.6 |
| chgtol 1e-20, 500 ps maximum | 0.0350, 0.1888, -0.0436 | 33.00, 44.59, 34.29 | 17.5 |
| chgtol 1e-19, 500 ps maximum, start-up file | 0.0161, 0.2195, -0.0453 | not taken | not taken |

With chgtol at 1e-19 and a 500 ps maximum the charge is within 0.013 fC of the fixed 5 ps runs
and the ripple within 3%, at less than half their CPU time. The start-up file (ngbehavior=hsa) moves
the charge by up to 0.025 fC, so the balance skew is resolved to about 0.5 ps. The bench now uses
this setting.

Two more runs at skew 0, four cycles each and with the start-up file, used the release bench's
deck as it was apart from the step: a fixed 10 ps step gave 0.082 fC a cycle against -0.023 fC
at 25 ps, and default chgtol with trtol 1 and a 200 ps maximum gave 0.24 to 0.28 fC.
