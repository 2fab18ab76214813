# Bias-node sensitivity and noise of the VCO

We compared the VCO's bias nodes before the repair (commit eded04d) and after it (commit 17742c1, whose circuits differ from cb185bf only in a comment) at tt and ss, on the schematic. The runs used short decks under build/dev that hold the vco bench's circuit (the VCO with its divider, converter and buffer loads, beta_bias as its reference) with the corner's model files. They were not run through signoff.

## Method

- Sensitivity: a zero-volt source was placed between each bias node and the three stages, and stepped by +10 mV and -10 mV. The ring's frequency was read over the last 8 of 14 periods, at 60 steps a period. The follower output was stepped in all three stages at once, and vctl itself was stepped at its source. The band is the one the vco bench locks in at that corner (before: 8 at tt, 3 at ss; after: 15 at tt, 7 at ss), with vctl at vmid.
- Noise: ngspice .noise at the deck's dc operating point with the ring balanced, on each node as the stages see it. Before the repair vcasc was made in each stage, so stage 1's own vcasc is given.
- Joint: vbn and vbp_fix move together through the replica amplifier, so their noise was also taken as one output, the sum of each node times its sensitivity, which gives the frequency noise in Hz/sqrt(Hz).

## Sensitivity

| node | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| vbn (GHz/V) | +9.06 | +7.94 | +6.96 | +6.26 |
| vbp_fix (GHz/V) | -0.78 | -0.80 | -0.86 | -0.88 |
| follower output, three stages (GHz/V) | -0.33 | -0.34 | -0.30 | -0.31 |
| vcasc (GHz/V) | +0.33 | +0.33 | +0.33 | +0.35 |
| vctl (GHz/V) | -0.60 | -0.59 | -0.51 | -0.52 |
| frequency at vmid (GHz) | 1.021 | 1.018 | 1.011 | 1.014 |

The wider tail lowers the ring's sensitivity to vbn by 12% at tt and 10% at ss. A larger cut needs more overdrive or degeneration in the tail, and the cascode leaves no headroom for either.

## Noise density

Densities at 10 kHz, 100 kHz, 1 MHz and 10 MHz, in nV/sqrt(Hz) for the nodes and in Hz/sqrt(Hz) for the joint frequency noise.

| node | corner | before | after |
|---|---|---|---|
| vbn | tt | 226, 86.3, 36.2, 12.5 | 80.3, 28.1, 7.24, 5.16 |
| vbp_fix | tt | 935, 356, 147, 64.4 | 317, 109, 14.7, 2.26 |
| vcasc | tt | 436, 168, 72.1, 15.1 | 287, 111, 37.1, 4.31 |
| follower output (stage 1) | tt | 241, 92.0, 40.3, 19.3 | 122, 45.5, 20.8, 16.7 |
| joint vbn and vbp_fix | tt | 2759, 1050, 437, 148 | 876, 304, 64.3, 41.4 |
| vbn | ss | 259, 99.7, 44.5, 14.7 | 95.3, 34.6, 9.00, 6.76 |
| vbp_fix | ss | 996, 383, 167, 72.5 | 355, 127, 16.8, 2.45 |
| vcasc | ss | 486, 191, 86.4, 15.2 | 303, 119, 37.9, 4.45 |
| follower output (stage 1) | ss | 260, 101, 47.3, 23.4 | 129, 49.9, 24.6, 21.3 |
| joint vbn and vbp_fix | ss | 2637, 1014, 448, 147 | 895, 322, 65.1, 42.9 |

Near the loop bandwidth the joint frequency noise is about 6.8 times lower at 1 MHz and 3.5 times lower at 10 MHz. What changed:

- vbp_fix reaches the loads and the swing amplifier through a 185 k res_high_po and 6.4 pF to vdda (0.13 MHz), which removes most of the noise of Xref, the sense devices and the bias amplifier above the corner.
- The sense devices are 16 um2 each (were 2 um2) and the swing amplifier's pair 64 um2 a side.
- The swing amplifier runs at its design 40 uA, so its own noise at the replica's low level is lower.

At 1 MHz after the repair, the noise summary of the joint output at tt gives these shares of the noise power:

| source | share |
|---|---|
| replica tail Xtail, thermal and flicker, through the swing loop | 32% |
| filter resistor Xrfilt | 14% |
| swing amplifier mirror Xotad and Xotao | 11% |
| sense devices Xsense and Xrefsink | 17% |
| swing amplifier pair Xpairr and Xpairf | 8% |
| reference diode Xref | 5% |

Everything but the replica tail, the mirror and the pair sits behind the low-pass, so a larger filter capacitor would cut about a third of the rest. We kept 6.4 pF, because the settling time after a start grows with it.

## Rough jitter from the bias nodes

As a check of scale only, we integrated the joint frequency noise from 10 kHz to 25 MHz as phase, shaped by a second-order high-pass at the model's loop bandwidth (2.289 MHz at tt, 2.605 MHz at ss). That gives about 31 ps rms before and 5.1 ps after at tt, and 29 ps before and 4.7 ps after at ss. It leaves out the ring's own devices, vcasc, the followers, the pump, R1 and the dividers, and it is not the noise budget. The noise budget takes these densities and sensitivities.
