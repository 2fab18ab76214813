# mmd bench run time

The bench runs the MMD behind scl_to_cmos, driven from pulse sources as before, in three kinds
of run:

- a short run at 0.40 GHz with p_next held at 2 (M = 10) by sources, for the duty cycle of fin,
  the supply currents over two div periods and a check that each period lasts 10 input cycles,
- the counting run of release 0.1, with the MASH's p_next registers clocked by div and p_next
  changing every period, at each frequency of the search,
- the held run of release 0.1 at the frequency found, where the same registers take codes from
  sources that step from 0 up to 7, each held for two of its own div periods.

The search runs the top, 1.68 GHz, first. When every modulus divides there, fmax_ghz = 1.68 is
printed with fmax_bound = 1 and a line saying that the edge lies above. Otherwise the row
frequency, 0.80 GHz, must divide and four bisection steps find the edge to 55 MHz. The counting
run now stops 4 input cycles after its last counted period, the detector's two clock pins are a
4 fF capacitor as in the ilfd bench, and the decks carry only the kit cells they use.

## Runs

Before, release 0.1's bench at commit 3fa2ff9:

    signoff sim signoff/hazel.toml mmd --corner tt --samples 0 -j 1

took cpu_s = 429.9. Its counting runs took 129 s (0.40 GHz) and 118 s (1.68 GHz) of wall time and
its held run 193 s. The CI run of release 0.1 took 8 to 25 minutes a corner. The ss and ff
corners of that bench were not timed again here.

After, at commit 38fba25:

    signoff sim signoff/hazel.toml mmd --corner tt --samples 0 -j 1 --out build/signoff/final3.mmd.tt
    signoff sim signoff/hazel.toml mmd --corner ss --samples 0 -j 1 --out build/signoff/final3.mmd.ss
    signoff sim signoff/hazel.toml mmd --corner ff --samples 0 -j 1 --out build/signoff/final3.mmd.ff

The load average of the machine was 7 to 9 throughout.

| corner | runs | fmax_ghz | fmax_bound | duty_pct | converter_ua | divider_ua | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | duty, counting at 1.68, held at 1.68 | 1.68 | 1 | 50.39 | 119.9 | 55.9 | 277.3 |
| ss | duty, counting at 1.68, 0.80, 1.24, 1.46, 1.35 and 1.405, held at 1.405 | 1.405 | 0 | 50.33 | 98.6 | 54.5 | 731.9 |
| ff | duty, counting at 1.68, held at 1.68 | 1.68 | 1 | 50.22 | 151.2 | 58.3 | 337.0 |

## Against release 0.1

The duty cycles are those of release 0.1 (50.39, 50.33 and 50.22%). At ss release 0.1 measured
fmax_ghz = 1.44 on a 10 MHz grid, which lies in the new search's last step (1.405 to 1.46 GHz).
Above the edge the counting run at ss fails the same way at 1.46 and 1.68 GHz: the odd moduli
(9, 11, 13 and 15), which need cell 0 to swallow a cycle, each count one cycle short. At tt and
ff release 0.1 printed 1.68 as a measurement, and it is now printed as the bound it is.
divider_ua is now the current at M = 10 over two periods, where release 0.1 averaged it over the
counting run (57.2 uA at tt).

## Against the target

The bench does not meet 1.5 CPU-minutes a corner. One counting run alone, 129 input cycles at 50
steps a cycle, takes 80 to 120 s of wall time here, and the held run 155 to 195 s. The p_next
registers and the counter double the cost of each step: a 100 ns run at 0.40 GHz took 36 s with
them and 19 s with p_next held by sources. The ss corner needs six counting runs for its edge.

A held run with p_next driven straight from sources, each change half a period after the div
edge expected from the release of run, took 104 s at tt and passed at tt and ss (commit 7292384).
At ff it failed, because the first div edge after the release did not come when expected (failure
note "mmd: first div edge after run rises"), and the held run went back to the registers.

These would bring the bench further down, and each gives up something it checks now:

- a cheaper model of the MASH's registers in place of the kit's flip-flops,
- leaving out the held run where the counting run passes at the top,
- fewer steps a cycle than the 50 the project uses for frequency.

## Two bisection steps (release 0.2)

The search now takes two bisection steps between the row frequency and the top instead of four,
so the edge is placed inside a 220 MHz step. fmax_ghz is the passing end of that step, and the
failing end is printed as fmax_fail_ghz (only when fmax_bound = 0). This saves two counting runs
wherever the top fails, which in release 0.2 is ss alone. At tt and ff the top divides and the
bench runs as before.

    signoff sim signoff/hazel.toml mmd --corner ss --samples 0 -j 1 --out build/dev/so/mmd_ss_after

The run before the change was made from a copy of commit eded04d in the same way, a few minutes
later, with the machine at a load average of about 7 both times.

| run | commit | counting runs (GHz) | held run | fmax_ghz | fmax_fail_ghz | duty_pct | cpu_s |
|---|---|---|---|---|---|---|---|
| before | eded04d | 1.68, 0.80, 1.24, 1.46, 1.35, 1.405 | 1.405 | 1.405 | | 50.33 | 261.6 |
| after | c481b99 | 1.68, 0.80, 1.24, 1.46 | 1.24 | 1.24 | 1.46 | 50.33 | 193.3 |

The edge at ss still lies between 1.405 and 1.46 GHz by the earlier run, and the odd moduli fail
above it as before. The held run at 1.24 GHz divides every code, and mmd_fmax (at least
0.80 GHz) is met.

At tt and ff, with commit c481b99 in the same way, the top divides and the bench runs its duty
run, one counting run and the held run at 1.68 GHz as before: fmax_ghz = 1.68 with
fmax_bound = 1 at both, duty_pct 50.39 (tt) and 50.22 (ff), cpu_s 96.1 (tt) and 113.6 (ff). In
the record "CI run of release 0.2", with up to eight runs side by side, the same work took 193.8
and 236.4 CPU seconds, so CPU times from different loads are not compared here.
