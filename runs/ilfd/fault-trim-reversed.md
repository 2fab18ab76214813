# Trim DAC in reverse order

tests/faults/ilfd_trim_reversed.patch was applied with `patch -p1` to a copy of circuits/,
benches/ and signoff/ under build/work/ilfd/faultcopy, and the ilfd bench was run there at ss
(`signoff sim build/dev/ilfd.toml ilfd --corner ss --samples 0`).

| figure | design | with the fault |
|---|---|---|
| trim_code | 6 | 12 |
| free_ghz | 0.485 | 0.360 |
| lock_low_ghz | 0.45 | 0.45 |
| lock_high_ghz | 1.60 | 1.216 |
| core_ua | 167 | 107 |

The search still ends on a code, but one that switches 6 units instead of 12, so the divider runs
at 72% of its target. The lock range narrows at the top and still holds both limits (at most
0.90 GHz, at least 1.10 GHz): ilfd_lock_low and ilfd_lock_high do not catch this fault. The
free-running rate does.

## Release 0.3, five bits

The patch now reverses the five bits of the linear DAC (trim0 switches 64 units and trim4 four).
It was applied with `patch -p1` to a copy of circuits/ under build/fault_copy, and the ilfd bench
of commit a35c527 was run on it in calibration mode at tt, 27 C (83.2 CPU s).

| figure | design (full bench at tt) | with the fault |
|---|---|---|
| trim_code, trim_count | 12, 62 | 28, 52 |
| free_ghz | 0.4916 | 0.4113 |
| trim_ok | 1 | 0 |

The search keeps the small branches and drops the large ones, and ends 12 counts under the target,
so ilfd_free_rate (0.42 to 0.51 GHz) fails at tt. At ss and ff the reversed code may land inside
the window; the fault needs one failing corner.
