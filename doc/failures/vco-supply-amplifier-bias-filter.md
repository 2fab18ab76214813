# VCO: the filtered amplifier bias lets more supply ripple through

## What failed

The second noise pass put a 0.27 MHz low-pass (185 k, 3.2 pF to vdda) between iref and the swing amplifier's tail. Together with the four-cell replica it raised the supply bench's p-p TIE at ss from 11.70 ps (baseline, commit 9f35816) to 14.61 ps. The row allows 20 ps, so it is still met, with less margin.

## How it was seen

The supply bench at ss on the final commit, then on uncommitted variants of it (runs/vco/noise-attempts.md). Without the low-pass the TIE was 7.39 ps, and with a one-cell replica and the low-pass it was 11.20 ps. Three times more capacitance on vbn gave 14.44 ps.

## Cause

Not found. Only the combination of the larger replica and the filtered tail bias shows it.

## Fix

None yet. The low-pass was kept because it removes beta_bias's share of the random jitter (2.9 to 0.26 ps at ss), which keeps random_jitter under 12 ps at ss. Taking it out would cost about 0.35 ps of that margin and halve the ripple figure, so that trade is the first item for the next pass.
