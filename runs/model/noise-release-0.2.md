# Random jitter budget at the corners

The model bench now ends its block measurements with a noise budget. It was run at commit 5cbce68
with

    signoff sim signoff/hazel.toml model --corner tt

and then with `--corner ss` and `--corner ff`, one corner at a time, while other benches were
running on the machine. Every jitter figure below is an estimate from ngspice .noise and
simulated sensitivities, fed into the loop model. ngspice's devices are silent in a transient,
so no figure here comes from a noise transient, and none is from an extracted layout.

## How the budget is built

The VCO is set to the band and lock vctl that the model bench finds at the corner. Its DC
operating point, with the ring sitting balanced at its crossing, is the bias point of every
.noise run.

- Bias nodes. The nets vbn, vbp_fix, vcasc and shift (the control follower's output) are listed
  once in benches/blocks.py and looked up in the netlist. A net of the VCO itself is one node, and
  a net made inside vco_cell is a node in each stage. One transient holds every bias node at its
  DC value and steps one net at a time by 5 mV. The ring's rate is read over 3 periods after 5
  periods of settling, because a bias step settles with a time constant of about 1.5 periods.
- Bias noise. A measurement-only E source sums the nodes weighted by their gains, and .noise
  gives its density in Hz per root Hz. vbn and vbp_fix are taken jointly, because the replica
  amplifier drives one against the other. The bias total sums every node in one source, so it
  carries their correlation. The three stages are taken to match, so each stage's node gets a
  third of the net's gain.
- Ring devices. The same transient gives 24 differential kicks of 0.6 fC on vco_p and vco_n,
  three periods and a twenty-fourth apart, so they walk round the cycle. A fit of the crossings
  gives the timing shift of each kick (the ISF). A .noise with vco_p and vco_n held at the crossing
  gives the differential short-circuit noise current of the tap stage's own devices. Its 1/f part
  reaches the rate through the ISF's cycle mean, and the white part at the carrier through the
  rest of its mean square. All three stages are taken to be alike.
- Pump. .noise of the output current at 50 uA with both halves on, with beta_bias feeding it. It
  is gated by 300 ps in each 20 ns reference period, the long end of the detector's reset.
- Filter. .noise of the short-circuit current of loop_filter at vctl. Above about 1 MHz it is
  R1's thermal noise, 1.6 pA per root Hz at tt as 4kT/R1 gives.
- beta_bias. Its devices' part of the bias total and of the pump's noise, from the device
  contributions of those .noise runs. It is already inside the bias total and the pump figure.
- Reference. Taken as ideal.

Noise on the VCO side is shaped by 1/(1+G). Current into vctl is shaped by (2 pi N / Icp) G/(1+G)
and phase at the detector by N G/(1+G), with the detector's half-period lag in G. The output
phase noise is integrated from 10 kHz to 25 MHz. rj_ps adds the bias total, the ring, the pump
and the filter. With spread on, the loop has N = 19.95, the triangle is left out, and the MASH
1-1's quantisation error moves the divider edge by two VCO cycles a step.

## Figures

| figure | tt | ss | ff |
|---|---|---|---|
| band code, lock vctl (V) | 9, 0.9004 | 3, 0.8733 | 23, 0.9528 |
| Kvco (GHz/V) | -0.5852 | -0.5192 | -0.6356 |
| gain on vbn (GHz/V) | 8.337 | 6.494 | 10.783 |
| gain on vbp_fix (GHz/V) | -0.728 | -0.808 | -0.401 |
| gain on vcasc, all stages (GHz/V) | 0.294 | 0.308 | 0.293 |
| gain on shift, all stages (GHz/V) | -0.333 | -0.303 | -0.318 |
| ring rate with the bias held (GHz) | 1.0029 | 1.0013 | 1.0039 |
| ISF rms (ps/fC) | 4.706 | 5.698 | 4.390 |
| ISF mean from kicks, from a steady 5 uA (ps/fC) | 0.426, -0.355 | 0.344, -0.821 | 0.374, -0.164 |
| kick fit residual (ps rms) | 0.045 | 0.068 | 0.064 |
| vbn with vbp_fix (ps) | 65.35 | 65.19 | 63.43 |
| vcasc (ps) | 2.74 | 3.26 | 2.39 |
| control follower (ps) | 1.99 | 2.04 | 1.74 |
| bias total (ps) | 69.33 | 69.45 | 66.99 |
| ring devices (ps) | 6.58 | 8.12 | 5.99 |
| pump (ps) | 1.36 | 1.40 | 1.31 |
| filter (ps) | 1.04 | 1.10 | 0.94 |
| beta_bias, within the above (ps) | 0.12 | 0.14 | 0.10 |
| rj_ps, random_jitter (at most 15 ps) | 69.66 | 69.94 | 67.27 |
| MASH term (ps) | 84.36 | 87.49 | 83.78 |
| rj_spread_ps, random_jitter_spread (stretch, at most 70 ps) | 109.43 | 112.04 | 107.48 |
| noise_cpu_s, the budget alone | 46.7 | 41.3 | 51.9 |
| cpu_s, the whole bench | 100.7 | 97.8 | 109.1 |

The worst corner is ss at 69.9 ps, so random_jitter misses its 15 ps by more than four times
and stays open. The bench printed 78.2 CPU seconds at tt at commit eded04d, before the budget was
added. The budget itself took 41 to 52 CPU seconds a corner here, and 63.1 at ff at commit
4e25aaf on a busier machine, within the 90 allowed. Most of it is the one VCO transient. An
earlier run of the three corners at commit b638bb2, which differs only in comments, printed the
same figures.

![Phase noise by source at tt](../../doc/phase_noise_tt.png)

doc/phase_noise_tt.png is drawn by `make phase-noise` (the model bench at tt and
benches/plot_phase_noise.py) from the tt run above. It is a model estimate.

## Reading

Nearly all of the figure is the VCO's bias, which is finding V3 of the review of release 0.1.
The gains on the bias nodes agree with the review's (+9.1, -0.78, +0.32 and -0.33 GHz/V at tt in
band 8). We took each device's contribution to the tt bias total (noise_bias.raw of the tt run)
through the same shaping. Xrefsink and Xsense in vco_replica (w 2, l 1) give 44.7 ps each and
Xref 15.8 ps. Their noise is mostly flicker, still three times their thermal noise in power at
1.6 MHz, and the shaped phase noise peaks near the loop bandwidth. Without the bias nodes, the ring, pump and filter come to 6.8 ps at tt,
under half the row. The budget reads the bias nets from the netlist, so it reruns unchanged on
the redesigned VCO.

The stretch row cannot be met by the VCO alone. The MASH term at its doubled step is 84 to 87 ps
with the present loop, over the 70 ps row before any device noise is added.

## Limits of the estimate

- Device noise is taken at one bias point, with the ring balanced at its crossing, so the
  noise's change over the cycle is not modelled.
- The ISF's mean is small beside its rms, and the kicks and the steady current disagree on it,
  even in sign. The ring takes the larger magnitude. At tt the ring's share moves from 6.56 to
  6.65 ps as the mean goes from 0 to 1 ps/fC, so the choice hardly matters.
- The bias nodes are held by sources during the gain and kick runs, so the ring's kick-back on
  them is absent there. The held ring runs 0.1 to 0.4% fast of the lock point.
- The pump's gated noise is its density times the 1.5% duty, which overstates its 1/f part.
- The dividers, converters and the reference are not in the budget.
