# supply bench run time

At each corner the bench runs the band and lock-point searches on the oscillator deck, then one
ngspice run of the supply deck with two transients: 122 ns with 10 mV peak of 20 MHz ripple on
vdda and vddd at 200 steps a clock cycle, for the TIE over the last two ripple periods, and 25 ns
without ripple for the duty cycle. At tt on commit eded04d the searches took 37 s of wall time,
the ripple transient 126 s and the quiet transient 20 s.

The quiet transient now takes 50 steps a clock cycle, the grade the project uses for
frequencies, because the duty is the mean high share of 15 whole cycles. The ripple transient,
the searches and every window are unchanged.

## Runs

    signoff sim signoff/hazel.toml supply --corner tt --samples 0 -j 1 --out build/dev/so/supply_tt_after

and likewise at ss and ff. The runs before the change were made in the same way on a copy of
commit eded04d, at tt three minutes before the tt run after it, and at ss and ff half an hour
after theirs. The machine ran other engineers' simulations throughout, at load averages from 4
to 7 on eight cores, so the CPU times carry that spread. The CI rows are from the record "CI
run of release 0.2", where up to eight runs went side by side, and are not comparable with the
others in CPU time.

| corner | run | commit | tie_pp_ps | duty_pct | cpu_s |
|---|---|---|---|---|---|
| tt | CI | ed8f2da | 9.90 | 49.10 | 385.5 |
| tt | before | eded04d | 9.90 | 49.10 | 182.8 |
| tt | after | a03f3e2 | 9.90 | 49.04 | 163.7 |
| ss | CI | ed8f2da | 11.86 | 49.26 | 402.5 |
| ss | before | eded04d | 11.86 | 49.26 | 162.1 |
| ss | after | a03f3e2 | 11.86 | 49.24 | 139.8 |
| ff | CI | ed8f2da | 12.80 | 49.29 | 417.0 |
| ff | before | eded04d | 12.80 | 49.29 | 210.3 |
| ff | after | a03f3e2 | 12.80 | 49.36 | 148.7 |

The TIE is the same to the printed digit at every corner, and the duty moved by at most 0.07
points (duty_cycle allows 45 to 55%). The quiet transient took 20 to 33 s of wall time before
and 9 to 11 s after, which is 10 to 14% of the bench. The ff bench shows 29% less, because its
ripple transient, the same work in both runs, took 140 s before and 107 s after with the load
changing in between. The ripple transient is left as it is: its settling time, its two ripple
periods and its 200 steps a cycle each set the figure.
