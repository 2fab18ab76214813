# scl_to_cmos: idle at mid-rail with its input stopped

## What failed

With the divide-by-2 stopped both converter inputs sit at the same level. The amplifier output
then rests between the rails, the cell draws its full current, and a few mV of offset
or noise is enough to toggle the MMD clock.

## How it was seen

An operating point of the cell with both inputs at vdd and the enable held high, in the
trim_top bench, gives 160.8 uA at tt, 112.5 uA at ss and 216.4 uA at ff (runs/top/trim-search.md).

## Cause

The cell had no enable. Its bias chain, tail and output mirrors ran whenever vdda was up.

## Fix

scl_to_cmos has an en input (scl_en on hazel_pll). With en low a PMOS switch opens the bias
chain, nbias is held at vss, so vcm, both AC-coupled gates and the tail fall to zero current,
and amp is held low so out parks low. The cell then draws 0.0017 uA at tt and 0.026 uA at ss
and 125 C. The divider starting and stopping together with scl_en and mmd_run, and the trim code
changing while it runs, gave no runt pulse on mmd_in at any corner.
