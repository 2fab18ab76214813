# VCO bias noise, second pass

The bias of the ring now comes from a replica of four cells in parallel, a reference branch of eight units, a vbp_fix filter with a quarter of the first cut's resistance on four times its capacitance, and an 80 uA swing amplifier whose tail bias is filtered. The ring itself (vco_cell, vco.spice) is unchanged, and so are the VCO's ports. Every jitter figure here is an estimate from ngspice .noise and simulated sensitivities through the loop model, on the schematic. None is from a noise transient or an extracted layout.

## Method

- Judge: `signoff sim signoff/hazel.toml model --corner CORNER --samples 0`, with `--out build/signoff/NAME` where two corners ran side by side, on the commit named. cpu_s is the figure the bench printed, with other helpers' work on the machine.
- Screening: between bench runs we reran only the bench's bias .noise deck (noise_bias.sp of the run folder) with the edited vco_replica and vco_cell, keeping the gains and loop shaping of the run it came from. Each device's share is its contribution from the deck's noise rawfile, shaped and integrated as the bench does, in ps^2 of the bias total. These are development runs under build/dev and not committed. The deck's operating point also gives vbn, vbp_ref and the amplifier's mirror node, which show whether the replica still sets the stages' current.

## Where the noise came from

Baseline: main at commit 9f35816, model bench at tt, cpu_s 156.4. rj_ps was 14.62 ps, of which the bias total was 13.29 ps (176.5 ps^2).

| device in vco_replica | share at tt (ps^2) |
|---|---|
| Xtail, the replica's tail | 47.8 |
| Xrfilt, the vbp_fix filter resistor | 25.6 |
| Xref, the reference diode | 20.3 |
| Xrefsink and Xsense | 33.3 |
| Xotad and Xotao, the amplifier's mirror | 19.0 |
| Xpairr and Xpairf, the amplifier's pair | 13.4 |
| Xdiode, Xfix and Xctl, the replica's loads | 11.1 |

About 21 ps^2 of the tail's share is thermal, found from attempt B below.

## Attempts

Screening runs of the bias .noise deck at tt, with the gains of the baseline run. The bias total of the baseline is 13.29 ps.

| attempt | change | bias total (ps) | outcome |
|---|---|---|---|
| A | vbp_fix filter at twice R and twice C (370 k, 12.8 pF, 34 kHz) | 10.13 | dropped, settles four times more slowly (doc/failures/vco-bias-filter-settling.md) |
| B | replica tail alone at w 22, l 2 | 12.73 | dropped, vbn fell from 686 to 661 mV, so the stages no longer copy the replica (doc/failures/vco-replica-tail-length.md) |
| D | replica of two cells, reference branch of four units with one resistor of four times the width, filter at half R and twice C, mirror w 16 l 8, pair 128 um2 a side | 9.25 | vbp_ref moved from 685 to 664 mV, because the wide resistor is not four narrow ones in parallel |
| E | D with four unit resistors in parallel and the amplifier at 80 uA | 8.97 | vbp_ref back at 685.5 mV, but the mirror node rose from 710 to 826 mV and the amplifier's offset from 0.3 to 1.5 mV, which would eat into the pair's headroom at -40 C |
| F | E with the tails of the stages and the replica at w 22, l 2 | 8.16 | left for a later pass, because it changes the ring. vbn moves to 660 mV, and the stages still copy the replica |
| G | E with the mirror at w 32, l 8 | 9.34 | mirror node at 704 mV and offset 0.19 mV |
| K | G with a replica of three cells | 8.77 | committed as 9f2ee4b and run on the model bench |

An AC run of the same deck gives the swing loop's response from vctl to vbn. It is -30.2 dB at low frequency and stays within 1 dB of that up to 10 MHz in the baseline, G, K and M. K peaks by 1.4 dB at 18 MHz and M by 1.3 dB at 16 MHz, where the baseline has no peak.

K on the model bench, commit 9f2ee4b:

| figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, random_jitter (at most 15 ps) | 10.674 | 13.253 | 10.055 |
| rj_bias_total_ps | 8.769 | 10.264 | 8.515 |
| rj_vbias_ps | 8.544 | 9.976 | 8.348 |
| rj_ring_ps | 5.834 | 8.164 | 5.119 |
| rj_beta_ps | 2.681 | 2.879 | 2.549 |
| cpu_s | 129.9 | 128.7 | 141.2 |

K missed the 12 ps aim at ss. At ss the shares of its bias total (105 ps^2) were the filter resistor 21.6, the reference branch 26.8, the replica tail 17.3 and the amplifier 19.5 ps^2, and the noise of beta_bias reached vbn through the 80 uA amplifier tail. The final design (M) takes each of these further:

- a replica of four cells,
- a reference branch of eight units, with Xkick widened to match,
- the filter at a quarter of the first cut's resistance (46 k) on four times its capacitance (25.6 pF), so the corner stays at 0.13 MHz,
- a 0.27 MHz low-pass (185 k, 3.2 pF) between iref and the amplifier's tail.

Screened on the ss run of K, M gave a bias total of 8.01 ps against 10.26, and on the tt baseline 6.95 ps. The operating point at tt is that of the baseline within 0.1 mV on vbn, vbp_fix and the replica's output.

## Final figures

Commit ca7123d. The later commits change comments and records only. The model bench ran at ss with `--out build/signoff/m_ss`, and every other run with `--out build/signoff/f_BENCH_CORNER`, two at a time.

| figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, random_jitter (at most 15 ps) | 9.231 | 11.597 | 8.731 |
| rj_bias_total_ps | 6.941 | 8.014 | 6.908 |
| rj_vbias_ps, vbn with vbp_fix | 6.826 | 7.881 | 6.830 |
| rj_vcasc_ps | 1.604 | 2.125 | 1.522 |
| rj_follower_ps | 0.726 | 0.871 | 0.528 |
| rj_ring_ps | 5.833 | 8.162 | 5.110 |
| rj_pump_ps | 1.371 | 1.433 | 1.273 |
| rj_r1_ps | 1.062 | 1.255 | 0.881 |
| rj_beta_ps | 0.239 | 0.264 | 0.224 |
| rj_spread_ps, random_jitter_spread (stretch, at most 70 ps) | 81.671 | 66.994 | 93.473 |
| k_vbn_ghz_per_v | 8.2352 | 6.4010 | 11.2789 |
| k_vbp_fix_ghz_per_v | -0.7648 | -0.8439 | -0.3891 |
| band_code, lock_vctl_v | 15, 0.9251 | 7, 0.8767 | 31, 1.0022 |
| kvco_ghz_per_v | -0.5886 | -0.5246 | -0.6212 |
| bw_mhz (1 to 4) | 2.2000 | 1.9148 | 2.4089 |
| peaking_db (at most 3) | 1.4671 | 1.2696 | 1.7731 |
| pm_deg (at least 50) | 65.25 | 66.89 | 62.73 |
| area_mm2 | 0.0634 | 0.0634 | 0.0634 |
| noise_cpu_s | 51.3 | 45.0 | 59.0 |
| cpu_s | 128.3 | 111.2 | 139.2 |

Against the baseline at tt, rj_ps fell from 14.62 to 9.23 ps and the bias total from 13.29 to 6.94 ps. The worst corner is now ss, where the ring's own devices (8.16 ps) give more than the bias nodes. The gains on the bias nodes, the band, Kvco and the loop figures are those of the baseline within the bench's resolution, because the replica sets the same operating point.

The oscillator benches on the same commit:

| bench | figure | row | tt | ss | ff |
|---|---|---|---|---|---|
| vco | cover_low_ghz | at most 0.90 | 0.6066 | 0.4958 | 0.7998 |
| vco | cover_high_ghz | at least 1.10 | 1.6845 | 1.4175 | 2.0724 |
| vco | overlap_pct | at least 25 | 1215.9 | 845.1 | 1419.6 |
| vco | step_pct | at most 4 | 2.93 | 3.35 | 2.85 |
| vco | loaded_low_ghz | at most 0.90 | 0.5509 | 0.4550 | 0.7196 |
| vco | loaded_high_ghz | at least 1.10 | 1.3681 | 1.1634 | 1.6675 |
| vco | kvco_ghz_per_v | -0.75 to -0.35 | -0.5880 | -0.5247 | -0.6209 |
| vco | ota_tail_ua | | 77.95 | 81.49 | 79.60 |
| vco | bias_tail_ua | | 5.52 | 5.81 | 5.64 |
| vco | cpu_s | | 154.3 | 135.7 | 167.5 |
| vco_drift | drift_margin_mv | at least 0 | not run | 329.6 | not run |
| vco_drift | cpu_s | | not run | 64.5 | not run |
| supply | tie_pp_ps | at most 20 | not run | 14.61 | not run |
| supply | duty_pct | 45 to 55 | not run | 49.42 | not run |
| supply | cpu_s | | not run | 166.9 | not run |

Every row of these benches is met. The vco figures match those of the first pass (runs/vco/repairs-release-0.2.md) within 0.2%.

## Start-up

The filter keeps its time constant, so the settling after a start should be that of the first pass. We checked it with two development transients at ss on the model bench's circuit with the final replica, at a 100 ps step (not through signoff, so they printed no cpu_s).

- Warm: en rising at 0.1 us from the DC point with en low, which already puts vbp_ref at 0.712 V. The ring ran within 1 us, at 0.985 GHz from 4 to 5 us and 0.988 GHz from 7 to 8 us. vbp_fix came within 10, 3 and 1 mV of its final 0.689 V after 2.2, 3.7 and 4.9 us.
- Cold: vbp_ref and vbp_fix set to vdda, sense_gate and vbn to 0 V, en rising at once. The eight-unit Xkick pulled vbp_ref to 0.745 V within 0.1 us, it dipped to 0.47 V at 0.5 us and was back at 0.697 V at 1 us. vbp_fix was within 10 mV of 0.689 V after 3.7 us and 1.4 mV above it at 6 us, where the run ended. The ring ran at 0.983 GHz from 5 to 6 us.

## Costs

- Supply current. At the model bench's operating point at tt the deck draws 2.80 mA from vdda against 1.79 mA on the baseline, so the change costs about 1.8 mW. The power row (at most 12 mW, 4.03 mW at tt in the CI record of release 0.2) was not rerun, because the loop bench was not run.
- Area. The model bench's area estimate rose from 0.0545 to 0.0634 mm2, mostly the 25.6 pF MOS capacitor of the vbp_fix filter and the four-cell replica. The area row was already over its 0.05 mm2 stretch limit.
- Supply ripple. The supply bench at ss gave 14.61 ps p-p TIE on commit ca7123d, against 11.70 ps for the baseline run the same way from a clean copy of commit 9f35816 (cpu_s 160.1). The row allows 20 ps. We ran the same bench on uncommitted variants of ca7123d under build/dev to find the cause:

  | variant of ca7123d | tie_pp_ps | cpu_s |
  |---|---|---|
  | as committed | 14.61 | 166.9 |
  | Xcomp three times larger (2.4 pF on vbn) | 14.44 | 147.5 |
  | replica of one cell, the rest as committed | 11.20 | 179.2 |
  | amplifier tail on iref without its low-pass, the rest as committed | 7.39 | 152.5 |

  The loss comes from the four-cell replica together with the low-pass on the amplifier's tail bias. Either one alone leaves the ripple at or under the baseline, and without the low-pass the four-cell replica gives 7.39 ps. The mechanism is not found yet. The response from vctl to vbn at 20 MHz, the ripple's frequency, is 1.3 dB higher than on the baseline in the AC run of the bias .noise deck, but a slower swing loop (the larger Xcomp) hardly moved the figure. Both fixes cost noise at ss. A replica of one cell gives back about 39 ps^2 of bias noise, which puts random_jitter over 12 ps. Without the low-pass, beta_bias's share returns to about 2.9 ps (K above), which puts random_jitter at about 11.95 ps by adding the shares in power. We kept the committed design for the jitter margin, and the ripple figure is the first thing to take up in the next pass.
- vco_drift at ss gave 329.6 mV against 329.1 mV for the baseline run the same way (cpu_s 73.7), so the drift is unchanged. The 380.3 mV of the first pass's record was on an older main.
