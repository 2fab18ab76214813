# Divider ring at trim code 0 in ss samples 19, 20 and 30

The release 0.3 ring does not run at trim code 0 in ss samples 19, 20 and 30 of the calibration
sweep (runs/ilfd/calibration-sweep.md). These are the three attempts at that stop, the first being
the 6 um latch pair of release 0.3, and the analysis that found its cause. Every figure is from the
schematic.

## How the runs were made

Every run is `signoff sim` of the ilfd bench from a scratch copy of the project at commit 94bd831
(build/scratch, build/attempt2, build/attempt3), one run at a time. The copy's bench has two modes
that are not committed, because the bench file is being changed elsewhere:

- `ILFD_CALIBRATION=codes` counts each code of `ILFD_CODES` in a transient of its own, from the
  enable edge with beta_bias settled, no kick, and the logic's first wait of 16 + 8 + 6 reference
  cycles before the window. The count uses the bench's own Calibration class unchanged, so a ring
  that has not started reads 0.
- `ILFD_CALIBRATION=op` prints the DC operating point of the core at each code (taps at vdda,
  enable high) with the device figures below.

Runs other than those listed in `ILFD_SAMPLES` exit before ngspice starts, so a sample run uses
signoff's own header, seed and netlist for exactly that sample (seed = sample number, as in the
sweep):

    ILFD_CALIBRATION=codes ILFD_CODES=0 ILFD_SAMPLES=ss_sample_19,ss_sample_20,ss_sample_30 \
        signoff sim signoff/hazel.toml ilfd --corner ss --samples 30 -j 1 --out build/signoff/NAME_samples
    ILFD_CALIBRATION=codes ILFD_CODES=0,1,30,31 ILFD_SAMPLES=tt,ss,ff \
        signoff sim signoff/hazel.toml ilfd --corner tt,ss,ff --samples 0 -j 1 --out build/signoff/NAME_nom
    ILFD_CALIBRATION=op ILFD_CODES=0 signoff sim signoff/hazel.toml ilfd --corner ss --samples 30 -j 1 --out build/signoff/NAME_op

The corners are tt (1.80 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R
and C). The count step in counts is the rate step times 128 ns (64 cycles of 50 MHz over M = 10).

## Pass conditions

An attempt meets the stop when, at code 0:

- the ring runs in ss samples 19, 20 and 30, and each runs under 0.45 GHz (ilfd_trim_lowest)
- code 31 at each nominal corner stays at or above the rate that today's design reaches at the
  highest code any sweep sample picked there (tt 24, ss 19, ff 27), interpolated linearly between
  codes 1 and 30: 0.63 GHz at tt, 0.56 GHz at ss and 0.64 GHz at ff, so the slowest sample keeps
  its code
- the count step is at most 4 counts at codes 0 to 1 and 30 to 31 at every nominal corner

Note that the second condition assumes the sample spread of the rate stays as it is. A smaller
spread, or a wider one, moves it.

## Results

| attempt | change to ilfd_core | ss 19, 20, 30 at code 0 (GHz) | code 0 / code 31, tt (GHz) | ss (GHz) | ff (GHz) | largest step (counts) | result |
|---|---|---|---|---|---|---|---|
| 1 (release 0.3) | latch pair 6 um, loads 4 um, 25 fF | stopped, stopped, stopped | 0.2851 / 0.7281 | 0.3736 / 0.6763 | 0.2991 / 0.6896 | 2.4 (tt, code 0 to 1) | missed: the three samples stop |
| 2 | loads 3.2 um, timing capacitors 2.9 x 2.9 um (about 17 fF) | 0.3380, 0.4065, 0.3387 | 0.2657 / 0.5724 | 0.2978 / 0.5549 | 0.3155 / 0.6969 | 2.2 (ff, code 0 to 1) | missed: code 31 too slow at tt and ss |
| 3 | loads 3.6 um, timing capacitors 2.55 x 2.55 um (about 13 fF) | 0.4653, 0.5389, 0.4549 | 0.3228 / 0.7685 | 0.4178 / 0.7628 | 0.3689 / 0.8063 | 2.5 (ff, code 0 to 1) | missed: code 0 above 0.45 GHz in all three samples |

Both new attempts make the three samples run at code 0, so the stop is repaired, but neither keeps
the range. Attempt 2 lowers the top by 21% at tt and 18% at ss (ff keeps its top). Attempt 3 lifts
the whole range by 6 to 23%, and the fast ss samples then run above 0.45 GHz at code 0. Every
step of both attempts is under 2.6 counts.

Attempt 1's row is our run of commit 94bd831 (the same figures as the design record of release
0.3 to within 0.002 GHz).

### Runs and CPU time

| run | corner | codes | figures | CPU s |
|---|---|---|---|---|
| attempt 1, samples 19, 20, 30 | ss | 0 | count 0 in each (whole window) | 116.5 for the three |
| attempt 1, nominal | tt, ss, ff | 0, 1, 30, 31 | tt 0.2851, 0.3036, 0.7185, 0.7281; ss 0.3736, 0.3878, 0.6701, 0.6763; ff 0.2991, 0.3145, 0.6785, 0.6896 | 64.5, 63.3, 67.8 |
| attempt 1, nominal and sample 30 again, with device figures | ss | 0 | 0.3736; sample 30 count 0 | 13.7, 34.2 |
| attempt 2, samples 19, 20, 30 | ss | 0 | 0.3380, 0.4065, 0.3387 | 14.1, 15.3, 14.8 |
| attempt 2, nominal | tt, ss, ff | 0, 1, 30, 31 | tt 0.2657, 0.2784, 0.5651, 0.5724; ss 0.2978, 0.3103, 0.5501, 0.5549; ff 0.3155, 0.3330, 0.6878, 0.6969 | 65.1, 66.4, 70.9 |
| attempt 3, samples 19, 20, 30 | ss | 0 | 0.4653, 0.5389, 0.4549 | 15.8, 14.3, 14.3 |
| attempt 3, nominal | tt, ss, ff | 0, 1, 30, 31 | tt 0.3228, 0.3406, 0.7583, 0.7685; ss 0.4178, 0.4343, 0.7560, 0.7628; ff 0.3689, 0.3886, 0.7952, 0.8063 | 65.0, 69.0, 70.1 |
| operating points, attempts 1, 2 and 3 | ss, 30 samples and both temperature ends | 0 | tables below | 26.4, not timed, 30.3 |
| operating points, attempt 1 | tt and ff, 30 samples each and both temperature ends | 0 | table below | 61.2 |

## Cause

The ring stops because its small-signal regeneration margin at ss and 125 C is only about 20%, and
mismatch takes that away. The stopped sample settles near its DC operating point, not in a held
state. At the end of sample 30's stopped transient both pairs of each latch conduct (master latch
pair 14.7 and 18.9 uA, master loads 31.2 and 25.7 uA), so no latch holds a full swing.

Linearised about the balanced point, each latch is a cross-coupled pair of transconductance gm_l
against its load conductance G (the triode PMOS loads plus the pairs' output conductance), and the
data pairs couple the two latches with one inversion. The ring grows from that point exactly when
gm_l > G, on average over the two latches. We take gain = gm_l / G per latch, with gm_l the
harmonic mean of the two latch transistors' gm, from the DC operating point at code 0.

Nominal ss, 125 C, code 0 (attempt 1):

| figure | value |
|---|---|
| core current | 159 uA |
| latch transistor | 19.4 uA, vgs 0.778 V against vth 0.785 V, gm 298 uS (weak inversion) |
| load PMOS | 31.8 uA, vds 0.113 V (triode), gds 226 uS |
| G per side | 249 uS |
| gain | 1.195 (1.203 at code 1, 1.251 at code 8) |
| hold share over track share of the tail | 1.56 |

The gain barely moves with the code. In weak inversion gm_l follows the tail current, and the
load conductance follows it as well through the vbp diode, so the nominal ring runs down to 20 uA
(design record of release 0.3). A sample that loses 20% of its gain loses it at every code, which is why the stop lands
near the target rate rather than far below it.

The gain over the 30 ss samples at code 0 is 0.984 to 1.359 (mean 1.171, sigma 0.079). The three
sources that move it most are visible in the stopped samples:

| sample | gain, master / slave | what is off |
|---|---|---|
| 30 | 0.960 / 1.009 | latch pair vth 5 mV apart in the master and 24 mV in the slave; near unity gain the latch amplifies that offset into a DC split of 11.6 to 22.2 uA, which cuts gm_l to 242 uS. The core carries 142 uA at code 0, 11% under nominal |
| 20 | 1.048 / 1.029 | vbp 35 mV under nominal, so the loads conduct 282 to 298 uS against 249 |
| 19 | 1.126 / 1.127 | slave loads 276 uS and the master's hold share 1.37 |

The ranking is not exact. Sample 30 is the lowest of the 30 and sample 20 the second, but sample
19 is ninth, and samples 28 (1.083) and 1 (1.098) run. The linearisation leaves out the data
pair's offset and the hold node's impedance, which the imbalance makes matter.

The suspicion that an offset lets the stronger latch hold the ring still is not borne out in this
form. No latch is held. The offset matters because it shifts the operating point, where the
gain is lower. The clock pair runs in triode (its gates sit at vdda), so the 6 um latch pair's
higher source gives the hold side 56% more current than the track side. That share helps the
gain. A sample whose share comes out smaller loses gain (sample 19), which is one of the mismatch
terms above.

The same figure at the other corners and temperature ends (release 0.3, code 0, operating points
only, 30 samples at the corner's own temperature, 61.2 CPU s for tt and ff together) shows that the
margin is smallest when hot and at ss:

| corner | nominal gain | 30 samples |
|---|---|---|
| ss, 125 C | 1.195 | 0.984 to 1.359 |
| ss, -40 C | 1.785 | not run |
| tt, 27 C | 2.028 | 1.580 to 3.292 |
| tt, 125 C | 1.453 | not run |
| ff, -40 C | 4.590 | 3.605 to 4.860 |
| ff, 125 C | 1.739 | not run |

No tt or ff sample comes near one at its own temperature. Samples at 125 C are run only at ss, so a
tt or ff sample at 125 C was not checked.

Raising gain raises the margin, and both attempts confirm it:

| attempt | nominal gain | lowest of 30 samples | sigma | samples 19, 20, 30 |
|---|---|---|---|---|
| 1 | 1.195 | 0.984 (sample 30) | 0.079 | 1.127, 1.039, 0.984, all stopped |
| 2 | 1.699 | 1.421 (sample 30) | 0.144 | 1.611, 1.467, 1.421, all run |
| 3 | 1.403 | 1.166 (sample 30) | 0.103 | 1.326, 1.216, 1.166, all run |

## Next step

The ring's rate follows the load width and the timing capacitors in opposite directions, and the
two attempts bracket the range. Loads of 3.6 um with capacitors between attempt 3's and release
0.3's (about 3.0 x 3.0 um) should hold the rate of release 0.3 with a gain near 1.4. That design
was not run. It needs the three samples at code 0, the nominal ends at all three corners, sample
27 at code 0 (0.4496 GHz today, the closest to 0.45 GHz), the ff sweep for the slowest sample at
code 31, and then every ilfd bench row, because the loads and capacitors also set the lock range and the
converter's input swing.
