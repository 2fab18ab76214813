# Pump rows with the detector's monitor outputs

The detector now has two monitor outputs for lock_detect, up_mon and dn_mon. Each is a
sky130_fd_sc_hd__buf_1 driven from the detector's flip-flop (qup, qdn), so the inv_2 outputs that
drive the pump switches keep their own load. The pump and pfd_reset benches load each monitor with
what the logic presents:

- the three cells on lock_detect's up (and dn) input after a yosys synthesis of rtl/lock_detect.sv
  and rtl/pulse_delay.sv with SYNTHESIS defined, mapped to the kit's tt Liberty: the xor2_1 of the
  toggle flop (pin B), the first mux4_1 of the delay line (pin A0) and its first
  dlygate4sd3_1 (pin A)
- 12 fF of wire, the estimate used for div_clk, which runs about 100 um to the detector and the
  logic

The cells sit on a bench supply of their own, so their current is not counted with the IP's. The
same load is in the loop, trim_top and pfd_reset benches and in benches/loop_behavioural.sp
(benches/kit.py, monitor_load).

The pump bench also takes C1 and C2 from the corner's netlist now, in place of a constant of
68.2 pF that was left from before C1 was cut to 47.6 pF. Every capacitor of loop_filter on the
R1-C1 node (C1) and on vctl (C2, with the 10 fF wire estimate) is copied onto a probe source, and
an AC run at 1 MHz gives its value at the corner. The net charge per cycle, and so the balance skew
and the ripple run it picks, use these values.

## Runs

Schematic runs, one `signoff sim` at a time for each bench, each from a copy of the tree at its
commit, on the shared machine with other engineers' runs at load averages of 5 to 7.

    signoff sim signoff/hazel.toml pump --corner CORNER --samples 0 -j 1
    signoff sim signoff/hazel.toml pump --corner tt --samples 5 -j 1
    signoff sim signoff/hazel.toml pfd_reset --corner CORNER --samples 0 -j 1

The runs with the monitors are of commit 4859a4b. The comparison runs are of commit 575b6c3 (the
release 0.2 CI record, no monitors, C1 of 68.2 pF in the bench), at tt with its five samples and
at ff. Their figures equal those of the CI run in the README.

| figure (row, limit) | tt | ss | ff | tt at 575b6c3 | ff at 575b6c3 |
|---|---|---|---|---|---|
| spur_dbc (ref_spur, at most -35 dBc) | -74.78 | -71.65 | -76.14 | -74.47 | -76.64 |
| mismatch_pct (pump_mismatch, at most 5%) | 0.114 | 0.175 | 0.136 | 0.114 | 0.136 |
| filter_leak_pa (filter_leakage, at most 1000 pA) | 12.36 | 12.33 | 12.37 | 12.36 | 12.37 |
| offset_ps, balance skew | -1.860 | 1.983 | -1.972 | 0.606 | -0.252 |
| ripple_uv | 30.756 | 49.781 | 24.692 | 31.893 | 23.319 |
| c1_pf, c2_pf | 47.547, 1.7094 | 53.328, 1.9173 | 42.067, 1.5127 | | |
| band_code, kvco_ghz_per_v | 15, -0.5930 | 7, -0.5255 | 31, -0.6317 | 15, -0.5930 | 31, -0.6317 |
| cpu_s | 52.1 | 54.9 | 49.1 | 47.6 | 52.4 |
| user + system s of signoff sim | 53.2 | 55.9 | 50.1 | | 53.5 |

The balance skew stays within 2 ps of zero at every corner, and moved by -2.5 ps at tt and -1.7 ps
at ff. At the balance skew the filter's two voltages repeat from cycle to cycle, so we expect the
value of C1 to move the skew found very little and take the move to be mostly that of the monitor
buffers on the flip-flop outputs. No run separated the two. mismatch_pct is read with the pump's inputs driven by sources, so the detector
cannot move it, and it is unchanged.

### Mismatch samples at tt

| sample | mismatch_pct | spur_dbc | offset_ps | cpu_s | mismatch_pct at 575b6c3 | spur_dbc at 575b6c3 |
|---|---|---|---|---|---|---|
| 1 | 2.913 | -73.48 | -1.679 | 48.6 | 1.135 | -73.42 |
| 2 | 0.780 | -74.60 | -2.586 | 51.5 | 2.009 | -74.68 |
| 3 | 1.298 | -71.69 | 29.780 | 59.6 | 1.886 | -71.80 |
| 4 | 1.550 | -73.92 | 2.507 | 50.6 | 1.198 | -72.40 |
| 5 | 1.123 | -79.56 | -2.728 | 53.4 | 0.362 | -77.59 |

pump_mismatch_samples is met with 2.913% at most (limit 5%). The whole samples run took 299.8 s
user and 13.8 s system time. The pump's mismatch in each sample differs from the run of 575b6c3
although the pump is the same circuit. The samples' figures of beta_bias (vref_v, iref_ua in
every sample) and the VCO's gain are the same in both runs to the last digit, and those of the
pump are not. beta_bias comes before pfd in the netlist and the pump after it, so we take it that
the two buf_1 cells of pfd shift the sequence of mismatch draws for every device after them. We
did not check this further.

## pfd_reset

| figure | tt | ss | ff |
|---|---|---|---|
| held_mv (pfd_reset_hold, at most 5 mV) | 0 | 0.0002 | 0 |
| open_mv, reset released | 589.85 | 515.39 | 684.49 |
| user + system s of signoff sim | 15.1 | 14.6 | 16.4 |

pfd_reset is a plain deck and prints no cpu_s, so its CPU time is the user and system time of
`signoff sim` with its ngspice child.
