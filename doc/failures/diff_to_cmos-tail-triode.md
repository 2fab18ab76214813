# diff_to_cmos: tail in triode, mirrored from a short diode

## What failed

At ss the converter's tail node sat at 0.17 V against a Vdsat of 0.27 V, so the tail ran in
triode. It carried 5.6 times the diode's current where the W/L ratio was 3.6.

## How it was seen

A short transient of the VCO at band 16 with the divide-by-2 and diff_to_cmos as loads and the
output buffer, at ss and tt. Averaged over the cycle the tail node was 0.170 V at ss (Vdsat
0.266 V, 130 uA in the tail against 23 uA in the diode) and 0.183 V at tt (Vdsat 0.213 V,
169 uA against 30 uA).

## Cause

The tail (w 12, l 0.5) was mirrored from a diode of l 0.15, so the two devices did not match,
and the tail's overdrive was too high for the little headroom under the input pair. The pair's
sources follow the ring's low level, about 0.7 V at ss, less a large Vgs.

## Fix

The diode now has the tail's length (w 8, l 0.5) and the tail is widened to w 40 for a smaller
Vdsat, at a 5:1 ratio. In the same transient, run before the enable devices were added, the tail node averages 0.188 V at ss against a
Vdsat of 0.146 V (121 uA against 28 uA in the diode), and 0.219 V at tt against 0.119 V
(153 uA). The tail current is lower than before (130 to 121 uA at ss, 217 to 153 uA at tt with
vctl at 0.6 V). The cell also got out_en (see diff_to_cmos-park-path.md), and the supply bench
was run again at ss (runs/top/benches-after-enables.md).
