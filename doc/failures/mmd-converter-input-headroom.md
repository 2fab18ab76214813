# scl_to_cmos: input pair in triode with its inputs near vdda

## What failed

With the divide-by-2 outputs fed straight to the NMOS pair, scl_to_cmos stopped working at
ss and -40 C (a crossing, 1.71 V) with a 0.2 V single-ended swing. At 0.8 GHz the amplifier
output only moved between 0.62 and 1.23 V and the output inverters did not switch. With a
0.4 V swing it still worked there, and at tt, ss and ff it worked with 0.2 to 0.6 V, but the
amplifier swing at ff and 0.2 V was already down to 0.47 to 1.31 V.

## How it was seen

A converter-only transient swept the input swing (0.2, 0.4 and 0.6 V below vdda) at
0.4 and 0.8 GHz over tt, ss, ff and the crossings ss at -40 C and ff at 125 C and 1.71 V.
The swing was widened after seeing that the divide-by-2 design works with 0.2 to 0.6 V.
Operating points with balanced inputs at vdda - 0.1 V then showed the cause.

## Cause

The pair's drain sits one PMOS diode drop below vdda and its source one NMOS gate-source
drop below the input. With the input common mode at vdda - 0.1 V, the pair's drain-source
voltage is roughly Vtn - |Vtp| - Vov,p + 0.1 V, which is near zero in this process. The
operating point gave 0.11 V at tt and 0.05 V at ss and -40 C, where the PMOS diodes dropped
1.12 V. The pair ran in triode, so its gain collapsed and a small swing did not steer the
tail.

## Fix

The inputs are AC coupled (42 fF MIM capacitors) onto gates biased at vcm, a tap on the bias
resistor about 0.4 V above the bias diode, 1.11 to 1.22 V over the corners. The pair's
drain-source voltage is now 0.37 to 0.55 V and the tail keeps 0.23 to 0.35 V. With 100 kohm
gate resistors the high-pass corner is near 35 MHz, far below the 0.4 GHz lowest input. The
converter now switches rail to rail with 0.2, 0.4 and 0.6 V swings at 0.4 and 0.8 GHz at tt,
ss, ff and both crossings. The duty cycle at the divider's gated clock is 49.7 to 52.0% at the
signoff corners and 48.7 to 55.5% at the crossings, the highest at ss and -40 C. No extra supply
current is drawn.
