# Pump rows with the pump reference from vref over R1's unit

beta_bias now sinks iref_cp from a copy of vref across eleven res_high_po units of R1's size
(w 1.41, l 27), held by an amplifier. These are schematic runs on the shared eight-core machine
with other work running, one ngspice process at a time, on the circuits of commit e96b993. The tt
pump run and the pfd_reset run at tt were made on the same netlists just before that commit,
which only reworded a comment in beta_bias.

    signoff sim signoff/hazel.toml pump --corner CORNER --samples 0
    signoff sim signoff/hazel.toml pump --corner tt --samples 5 -j 1
    signoff sim signoff/hazel.toml pfd_reset --corner CORNER

## Rows

| figure | tt | ss | ff |
|---|---|---|---|
| spur_dbc (ref_spur, at most -35) | -74.69 | -71.92 | -76.76 |
| mismatch_pct (pump_mismatch, at most 5) | 0.115 | 0.176 | 0.137 |
| filter_leak_pa (filter_leakage, at most 1000) | 12.36 | 12.33 | 12.37 |
| held_mv (pfd_reset_hold, at most 5) | 0 | 0.0002 | 0 |
| offset_ps | 0.13 | 5.285 | -0.205 |
| ripple_uv | 31.57 | 49.265 | 22.799 |
| band_code, kvco_ghz_per_v | 9, -0.5841 | 3, -0.5145 | 23, -0.6369 |
| cpu_s (pump) | 77.5 | 65.6 | 58.1 |

The tt column is the tt run of the samples invocation. A first tt run alone printed the same
figures with cpu_s 73.5. pfd_reset is a plain deck and prints no cpu_s, so its CPU time is the
user and system time of `signoff sim` with its ngspice child: 18.4 s at tt, 14.7 s at ss and
15.1 s at ff (the ss and ff runs were repeated at commit 676e0f2, same circuits, to time them).
Its open_mv, the case without the reset held, was 517.49, 457.44 and 593.69 mV at tt, ss and ff
against 541.32, 512.22 and 523.68 mV with the PTAT reference, as the pump current now follows
1/R1.

Over the five fixed-seed samples at tt:

| sample | spur_dbc | mismatch_pct | iref_ua | band_code | cpu_s |
|---|---|---|---|---|---|
| 1 | -76.33 | 1.435 | 9.710 | 8 | 73.9 |
| 2 | -71.59 | 1.075 | 9.746 | 8 | 73.3 |
| 3 | -73.79 | 1.186 | 9.652 | 14 | 79.9 |
| 4 | -75.77 | 1.020 | 9.950 | 5 | 94.0 |
| 5 | -77.17 | 2.673 | 9.628 | 15 | 89.3 |

Every row is met at every corner and in every sample. The longest run took 94.0 CPU seconds,
under the 2.2 CPU-minutes (132 s) a run that the eight pump runs of CI allow.

## Reference current

iref_cp, loaded by a PMOS diode as the pump loads it, at the corner and at both temperature ends
with the corner's process and supply:

| corner | -40 C (uA) | corner temperature (uA) | 125 C (uA) | vref (V) |
|---|---|---|---|---|
| tt | 9.881 | 9.689 | 9.241 | 0.6966 |
| ss | 8.607 | 8.076 | 8.076 | 0.6929 |
| ff | 11.681 | 11.681 | 10.900 | 0.7030 |

The current now falls with temperature and with a high resistor corner, as R1 rises, where the
PTAT reference ran from 7.4 to 14.5 uA. An operating point of the bias and pump alone (scratch
deck, not a bench) gave Icp x R1 at 50 uA of 0.307 to 0.319 V at tt, ss, ff and the four
crossings of runs/model/crossings.md, against 0.265 to 0.423 V with the PTAT reference. A 1 uA
step into the resistor node settled with about 10% undershoot at tt, ss -40 C, ff and ff 125 C
1.71 V, and the reference reached 87% of its value 2.2 us after en at ss -40 C. The pump is first
enabled after the trim and band searches, about 18 us after en.

The other outputs do not move. Operating points of beta_bias before and after the change, with
PMOS diode loads on all three current outputs (scratch deck), gave the same vref (0.6966, 0.6929
and 0.7030 V) and the same iref_vco and iref_ilfd (10.11, 10.69 and 10.32 uA) at tt, ss and ff to
seven digits. The bias draws 21.4 uA more at tt (98.7 against 77.3 uA from vdda, loads included)
for the amplifier's tail and the two PMOS copies.
