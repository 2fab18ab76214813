# supply bench at the crossings

The supply bench (10 mV of 20 MHz ripple on vdda and vddd at the lock point, TIE and duty at
clk_out) was run once at each of the four crossings of runs/crossings/trim_top.md on commit
cb943ee, on the schematic, through `make -j 4 -k crossings` (command in runs/crossings/run-time.md), for example
`signoff sim benches/crossings.toml supply --corner ss_cold --samples 0 -j 1 --out build/crossings/supply/ss_cold`.
The four runs went side by side on the shared machine.

| figure (row) | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| band, vctl (V) | 6, 0.9116 | 31, 0.8992 | 31, 0.9257 | 9, 0.9485 |
| tie_pp_ps (supply_jitter and supply_jitter_all, at most 20) | 23.92, missed | 11.62 | 19.92 | 9.24 |
| duty_pct (duty_cycle, stretch, 45 to 55) | 46.79 | 48.43 | 50.73 | 46.01 |
| cpu_s | 124.6 | 127.1 | 116.6 | 125.5 |

supply_jitter is missed at ss_cold with 23.92 ps, and met at the other three crossings.
ss_low_passives meets it with 0.08 ps to spare, so a small change anywhere on the ring's supply
path can tip it. The duty holds everywhere, with its least room at ff_high_passives (1.01 points
over 45%).

On the release 0.2 circuits with clkinv_16 (runs/supply/crossings.md, attempt 3) the same
crossings gave 24.93, 11.45, 19.44 and 8.74 ps and duties of 46.89, 48.38, 50.68 and 45.92%. The
changes since then moved the TIE by -1.0 to +0.5 ps. At ss_cold the VCO now locks in band 6
against band 7 before. The TIE was not split by source again
in these runs. On the release 0.2 circuits about 60% of the 20 MHz TIE at ss_cold was the ring's
own rate sensitivity to vdda and the swing amplifier's late correction through vbn, and the ring's
share alone was 17 to 19 ps p-p at clk_out. Since then vco_cell has changed only in its band
bank (commit c50b593) and vco_replica not at all, so the repair still lies in those two cells
(doc/failures/vco-replica-loop-ripple.md). The lowest recorded figure at ss_cold is
23.34 ps, from an attempt on the release 0.2 circuits that was dropped (40 pF on vbn), and the
current circuits give 23.92 ps.
