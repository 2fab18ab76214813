# Loop model at the corners

The model bench was run at commit 78a47fb with

    signoff sim signoff/hazel.toml model --corner tt --samples 0

and again with `--corner ss` and `--corner ff`, one corner at a time, on the eight-core machine
while other benches were running on it. Every block figure is from the schematic at that corner.
The loop figures are from the Python model with those block figures. They are not from a closed
transistor loop.

## Block figures

Kvco is taken ±20 mV around the vctl that gives 1.0 GHz in the band the search picks. Icp is
the mean of the pump's sink and source currents with vctl held at that point. R1, C1 and C2 are
fitted to an AC sweep of loop_filter alone from 1 kHz to 1 GHz. The fit misses the simulated
impedance by at most 0.0006% at any frequency. The wire and switch capacitance on vctl ends up in
C2, which is 1.716 pF at tt against the 1.70 pF capacitor.

| figure | tt | ss | ff |
|---|---|---|---|
| band code | 9 | 3 | 23 |
| lock vctl (V) | 0.9004 | 0.8733 | 0.9528 |
| Kvco (GHz/V) | -0.5843 | -0.5192 | -0.6369 |
| Icp up / down at 50 uA (uA) | 50.671 / 50.640 | 53.547 / 53.528 | 51.707 / 51.644 |
| R1 (kOhm) | 6.4962 | 7.7713 | 5.4315 |
| C1 (pF) | 68.221 | 76.517 | 60.358 |
| C2 (pF) | 1.7160 | 1.9247 | 1.5184 |

## Loop figures

Both modes run the pump at 50 uA, so the rows take that setting with N = 20. The bandwidth is
the closed-loop -3 dB frequency of the reference-to-output transfer and the margin includes the
detector's 10 ns sampling lag.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| loop_bandwidth_low, loop_bandwidth_high (MHz) | 1 to 4 | 2.2855 | 2.6051 | 2.1838 |
| loop_peaking (dB) | at most 3 | 1.4319 | 1.0534 | 1.8929 |
| phase_margin (deg) | at least 50 | 65.31 | 66.15 | 62.12 |
| spread_depth_low, spread_depth_high (%) | 0.45 to 0.55 | 0.5066 | 0.5066 | 0.5068 |
| spread_profile_error (%) | at most 0.05 | 0.0188 | 0.0184 | 0.0196 |
| cpu_s | | 234.1 | 215.0 | 231.6 |

Every row above is met at every corner. The same bench printed 171, 161 and 191 CPU seconds for
the same simulations at tt, ss and ff earlier in the day on a less loaded machine, so the CPU time
depends on the load by about a third. Most of it is spent in the eight VCO runs of the band
search, the lock point and the gain.

The other pump settings are printed as information only.

| setting | tt bw, peaking, PM | ss bw, peaking, PM | ff bw, peaking, PM |
|---|---|---|---|
| 25 uA (isel00) | 1.1852 MHz, 2.2838 dB, 60.09 deg | 1.2497 MHz, 1.7032 dB, 65.25 deg | 1.2046 MHz, 2.9595 dB, 53.77 deg |
| 37.5 uA (isel10) | 1.7058 MHz, 1.7411 dB, 64.14 deg | 1.8783 MHz, 1.2855 dB, 66.89 deg | 1.6766 MHz, 2.2853 dB, 59.42 deg |
| 62.5 uA (isel11) | 2.9371 MHz, 1.2312 dB, 65.09 deg | 3.4307 MHz, 0.9068 dB, 64.41 deg | 2.7391 MHz, 1.6337 dB, 63.21 deg |
| 50 uA, N = 19.95 (spread on) | 2.2916 MHz, 1.4295 dB, 65.31 deg | 2.6130 MHz, 1.0516 dB, 66.14 deg | 2.1892 MHz, 1.8898 dB, 62.14 deg |

Note that the 25 uA setting at ff has 2.96 dB of peaking, within 0.04 dB of the loop_peaking
limit. It is not a row figure, since no mode uses that setting.

## Spread

The moduli come from rtl/spread.sv, rtl/profile.sv and rtl/mash.sv in Icarus (step 66, spread
turned on after 40 periods at M = 10). The time-domain loop model runs them as divider periods of
2M VCO cycles from lock, and the VCO cycles counted at each reference edge give one frequency
sample per reference period. These samples pass through a 1 MHz second-order Butterworth low-pass,
run forward and back so that it adds no delay. The depth and the profile error are read over the
second whole profile period after the spread starts. The ideal triangle has a 0.5% depth with its
top at 1.000 GHz, and only its timing is fitted.

Run both ways, the low-pass is 3 dB down at 0.80 MHz, so it keeps the triangle's harmonics up to
the 25th. On an ideal triangle it rounds each corner by about 0.0035% of the carrier, and that
rounding counts in the profile error above. Step 66 gives a mean-modulus depth of 0.5035%. The
measured depth differs from it by the corner rounding (down) and by the MASH noise left inside the
measurement bandwidth (up). The divider's phase error stays within 2.15 ns of the reference
during the spread.
