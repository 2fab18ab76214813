# ilfd bias repair

The repaired ilfd_bias compares a ground-referred PMOS replica with vref through a degenerated
low-threshold pair, and the pair's share scales the unit current that every trim branch copies.
trim3 multiplies that unit current by 2.5, and trim0 to trim2 add 7, 14 and 28 units to a centre
branch of 38. ilfd_core has 1/1 tail units and a load diode of four narrow PMOS. All figures here
are from the schematic, through the ilfd bench of commit 1c14802:

    signoff sim signoff/hazel.toml ilfd --corner tt --samples 5 -j 2
    signoff sim signoff/hazel.toml ilfd --corner ss --samples 0 -j 1
    signoff sim signoff/hazel.toml ilfd --corner ff --samples 0 -j 1

The load average of the eight-core machine was 7 to 9 from other simulations, so the CPU times
are higher than on an idle machine. The ss nominal run and the ss run at 125 C are the same case
and took 50.9 and 32.3 s.

## Figures

Every lock and boost range reached both ends of its span (0.45 and 1.60 GHz), and so did the
drift ranges except at ss. The supply case divided at both row frequencies, 0.90 and 1.10 GHz,
with vdda 5% under and over in every run.

| run | trim_code, trim_count | free_ghz | drift_high_ghz, drift code | steer_min_pct to steer_max_pct | core_ua, bias_ua | simulations | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 6, 62 | 0.4909 | 1.60 bound, 6 | 43.1 to 43.5 | 273.6, 52.3 | 18 | 20.4 |
| tt, -40 C | 6, 61 | 0.4795 | 1.60 bound, 6 | 64.3 to 65.7 | 312.3, 53.9 | 20 | 24.8 |
| tt, 125 C | 6, 63 | 0.4963 | 1.60 bound, 6 | 23.7 to 23.7 | 225.1, 51.0 | 20 | 21.1 |
| tt, sample 1 | 6, 61 | 0.4811 | 1.60 bound, 6 | 40.1 to 40.5 | 268.2, 52.1 | 18 | 21.5 |
| tt, sample 2 | 4, 58 | 0.4569 | 1.60 bound, 4 | 40.8 to 41.3 | 220.6, 46.9 | 19 | 23.0 |
| tt, sample 3 | 7, 60 | 0.4754 | 1.60 bound, 7 | 43.9 to 44.4 | 305.3, 55.4 | 18 | 19.8 |
| tt, sample 4 | 8, 63 | 0.4994 | 1.60 bound, 8 | 41.0 to 41.5 | 306.8, 58.2 | 18 | 18.4 |
| tt, sample 5 | 5, 62 | 0.4894 | 1.60 bound, 5 | 43.1 to 43.6 | 243.8, 50.3 | 18 | 21.1 |
| ss (125 C) | 5, 62 | 0.4919 | 1.5375, 4 | 29.5 to 29.6 | 202.7, 45.5 | 28 | 50.9 |
| ss, -40 C | 4, 63 | 0.4935 | 1.5375, 4 | 75.7 to 77.5 | 247.5, 44.6 | 25 | 34.0 |
| ss, 125 C | 5, 62 | 0.4919 | 1.5375, 4 | 29.5 to 29.6 | 202.7, 45.5 | 28 | 32.3 |
| ff (-40 C) | 7, 62 | 0.4845 | 1.60 bound, 7 | 52.3 to 53.2 | 353.1, 61.4 | 20 | 27.5 |
| ff, -40 C | 7, 62 | 0.4845 | 1.60 bound, 7 | 52.3 to 53.2 | 353.1, 61.4 | 20 | 22.2 |
| ff, 125 C | 7, 61 | 0.4811 | 1.60 bound, 7 | 18.2 to 18.3 | 251.1, 58.6 | 20 | 19.6 |

Every row held: ilfd_lock_low and ilfd_lock_high at each corner, end and sample, ilfd_free_rate,
ilfd_boost_low and ilfd_boost_high, ilfd_supply_low and ilfd_supply_high, ilfd_steer_low and
ilfd_steer_high, and the stretch rows ilfd_drift_low and ilfd_drift_high (1.5375 GHz at ss
against at least 1.10). The trim code at tt is 6 at all three temperatures.

Currents are the supply currents of ilfd_core and ilfd_bias while divided at 1.10 GHz with the
trimmed code. The core draws 203 to 353 uA, against 167 to 306 uA in release 0.2 (record "ilfd
bench run time"), because the load diode now takes four tail units instead of one.

## Supply

An operating point of beta_bias, ilfd_bias and ilfd_core with the taps held at vdda (a scratch
deck, not committed) at tt, 27 C and code 6 gave a core current of 271.1, 279.2 and 286.9 uA at
1.71, 1.80 and 1.89 V. The design review of release 0.1 gave 313, 243 and 192 uA at code 8 for
the former bias.

## Pair gain

A DC sweep of vref from 0.2 to 1.2 V on ilfd_bias alone, with iref from a current source at the
value beta_bias gives there (a scratch deck, not committed), gave the pair's share against
vrep - vref. The gain, as a share of its peak, at shares of 10% and 90%:

| case | peak gain (1/V) | at 10% | at 90% |
|---|---|---|---|
| tt, 27 C, 1.80 V | 1.29 | 0.72 | 0.46 |
| tt, -40 C, 1.80 V | 1.56 | 0.71 | 0.69 |
| ss, -40 C, 1.62 V | 1.92 | 0.84 | 0.60 |
| ff, 125 C, 1.98 V | 0.85 | 0.81 | outside the sweep |

So between the limits of ilfd_steer_low and ilfd_steer_high (10 and 90%) the gain stays above
40% of its peak. The bench's shares lie between 18.1 and 77.5%.

## Rate at a fixed code

Every search tries code 8 first, so the logs give the free rate at code 8 in every run. Code 8
now sets 95 units, the centre branch times the multiplier.

| spread | code 8 free rate (GHz) |
|---|---|
| five seeds at tt, 27 C | 0.4994, 0.5085, 0.5568, 0.6213, 0.6259 |
| tt at -40, 27, 125 C | 0.5689, 0.5705, 0.5555 |
| ss at -40, 27, 125 C | 0.6528, 0.6338, 0.5707 |
| ff at -40, 27, 125 C | 0.5203, 0.5050, 0.5132 |

Mismatch now spreads the rate at one code over 0.499 to 0.626 GHz, against 0.505 to 0.653 GHz
over process and temperature. In release 0.1 it was 0.28 to 0.59 GHz against 0.43 to 0.59 GHz.

## Fault

tests/faults/ilfd_trim_reversed.patch was rewritten for the new trim. It swaps trim0 with trim3 and
trim1 with trim2, so the search tries the multiplier last. On a copy under build/work/faultcopy
with the patch applied, the bench ran at each corner's own temperature
(`signoff sim signoff/hazel.toml ilfd --corner tt --samples 0 --at temp=27 -j 1`, and likewise ss
at 125 C and ff at -40 C).

| run | trim_code | free_ghz | lock_high_ghz | ilfd_free_rate | cpu_s |
|---|---|---|---|---|---|
| tt, fault | 12 | 0.3615 | 1.60 bound | failed | 30.6 |
| ss, fault | 12 | 0.4322 | 1.4125 | held | 65.8 |
| ff, fault | 14 | 0.4845 | 1.60 bound | held | 25.7 |

The fault is caught at tt. At ss its lock edge lay inside the span and was run again through the
whole MMD, which divided there. That whole-MMD run makes the case cost 65.8 s, half of the 130.8 s
of release 0.2's record and still over the 48 s aimed at for one run.

## CPU time

The fourteen CI runs above took 356.6 CPU-seconds and the three fault runs 122.1, so the ilfd
bench costs about 8.0 CPU-minutes in CI against the 14 allowed. The supply case adds four short
runs and three operating points to every run.
