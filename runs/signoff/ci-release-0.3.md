# CI budget of release 0.3

CI builds the project from a clean clone and runs `make unit rtl` and `signoff run` on every
configuration in signoff/, with each fault rerunning its row's bench at every corner. It must stay
at about 120 CPU-minutes on the idle eight-core machine and under 180 on a busy one, with no bench
over 25 CPU-minutes at one corner. The table below has a row for every run, from the release 0.2
CI run through the runs that release 0.3 (part 2, the drawn divider) and release 0.4 (the flow)
will add.

## How the figures are taken

- The release 0.2 column is the CI run of commit 7d03740 (runs/signoff/ci-release-0.2.md), read by
  `make cpu-record` from the runs' own logs, with up to eight runs side by side on the otherwise
  idle eight-core machine. Those figures are the idle-machine figures here.
- A run made alone or two at a time is faster than the same run in CI. The model bench at tt on
  commit 575b6c3 took 103.0 CPU-seconds alone (build/signoff/base_model_tt) against 133.8 in that
  CI run, so a figure measured here is multiplied by 1.30 to stand for CI.
- The same code took 139.1 CPU-minutes in signoff in that run and 173.6 on a busier host (the
  design review of release 0.2, W12), so the busy figure is the idle one times 1.25.
- Every figure not measured on the code it stands for is marked as an estimate with its basis.
  The model rows add the cold start's measured growth (start_cpu_s of 69.7 to 82.0 against 14.3,
  runs/model/cold-start.md), and the mmd rows are the new bench measured alone at commit dddaeb8
  (runs/mmd/divider-input.md).
- Extraction is of capacitance only, so the drawn divider adds no nodes to a deck, only coupling
  capacitors. No extracted run has been made in this project yet, so the increments on the
  extracted divider are assumed shares of each bench's time: 50% where the divider is the whole
  deck (ilfd), 20% where it is a large part (trim_top, mmd) and 5% elsewhere.

## Budget

All figures in CPU-minutes. The last column is left for the final CI run of release 0.3.

| run | release 0.2 CI, measured | budget | basis | final CI of release 0.3, measured |
|---|---|---|---|---|
| loop at ff | 15.25 | 15.25 | release 0.2 CI | 17.90 |
| loop at ss | 12.80 | 12.80 | release 0.2 CI | 14.35 |
| loop at tt | 14.08 | 14.08 | release 0.2 CI | 15.35 |
| trim_top at ff | 7.76 | 7.76 | release 0.2 CI | 11.02 |
| trim_top at ss | 6.89 | 6.89 | release 0.2 CI | 8.43 |
| trim_top at tt | 7.50 | 7.50 | release 0.2 CI | 8.97 |
| ilfd at ff | 0.69 | 0.69 | release 0.2 CI | 3.38 |
| ilfd at ff, -40 C | 0.73 | 0.73 | release 0.2 CI | 3.84 |
| ilfd at ff, 125 C | 0.69 | 0.69 | release 0.2 CI | 2.12 |
| ilfd at ss | 1.11 | 1.11 | release 0.2 CI | 3.40 |
| ilfd at ss, -40 C | 1.00 | 1.00 | release 0.2 CI | 2.26 |
| ilfd at ss, 125 C | 1.14 | 1.14 | release 0.2 CI | 3.69 |
| ilfd at tt | 0.62 | 0.62 | release 0.2 CI | 2.19 |
| ilfd at tt, -40 C | 0.81 | 0.81 | release 0.2 CI | 2.34 |
| ilfd at tt, 125 C | 0.71 | 0.71 | release 0.2 CI | 2.16 |
| ilfd at tt, sample 1 | 0.67 | 0.67 | release 0.2 CI | 1.78 |
| ilfd at tt, sample 2 | 0.64 | 0.64 | release 0.2 CI | 1.70 |
| ilfd at tt, sample 3 | 0.69 | 0.69 | release 0.2 CI | 1.91 |
| ilfd at tt, sample 4 | 0.66 | 0.66 | release 0.2 CI | 1.84 |
| ilfd at tt, sample 5 | 0.69 | 0.69 | release 0.2 CI | 1.74 |
| ilfd at ss, sample 1 (new) |  | 1.20 | estimate: ilfd at ss times 1.08, the samples' share at tt | 1.49 |
| ilfd at ss, sample 2 (new) |  | 1.20 | estimate: ilfd at ss times 1.08, the samples' share at tt | 1.52 |
| ilfd at ss, sample 3 (new) |  | 1.20 | estimate: ilfd at ss times 1.08, the samples' share at tt | 1.51 |
| ilfd at ss, sample 4 (new) |  | 1.20 | estimate: ilfd at ss times 1.08, the samples' share at tt | 1.55 |
| ilfd at ss, sample 5 (new) |  | 1.20 | estimate: ilfd at ss times 1.08, the samples' share at tt | 1.43 |
| ilfd at ff, sample 1 (new) |  | 0.75 | estimate: ilfd at ff times 1.08, the samples' share at tt | 1.51 |
| ilfd at ff, sample 2 (new) |  | 0.75 | estimate: ilfd at ff times 1.08, the samples' share at tt | 1.49 |
| ilfd at ff, sample 3 (new) |  | 0.75 | estimate: ilfd at ff times 1.08, the samples' share at tt | 1.55 |
| ilfd at ff, sample 4 (new) |  | 0.75 | estimate: ilfd at ff times 1.08, the samples' share at tt | 1.53 |
| ilfd at ff, sample 5 (new) |  | 0.75 | estimate: ilfd at ff times 1.08, the samples' share at tt | 1.45 |
| ilfd at ff, fault ilfd_trim_reversed | 0.68 | 0.68 | release 0.2 CI | 3.15 |
| ilfd at ss, fault ilfd_trim_reversed | 8.87 | 8.87 | release 0.2 CI | 3.12 |
| ilfd at tt, fault ilfd_trim_reversed | 0.74 | 0.74 | release 0.2 CI | 2.15 |
| mmd at ff | 2.75 | 3.96 | estimate: this bench measured alone, times 1.30 | 3.34 |
| mmd at ss | 5.44 | 8.25 | estimate: this bench measured alone, times 1.30 | 6.39 |
| mmd at tt | 2.71 | 3.70 | estimate: this bench measured alone, times 1.30 | 6.70 |
| model at ff | 2.21 | 3.68 | estimate: release 0.2 plus the cold start's growth measured alone, times 1.30 | 4.13 |
| model at ss | 2.29 | 3.49 | estimate: release 0.2 plus the cold start's growth measured alone, times 1.30 | 3.81 |
| model at tt | 2.23 | 3.61 | estimate: release 0.2 plus the cold start's growth measured alone, times 1.30 | 4.25 |
| model at ff, fault filter_swap | 1.85 | 3.32 | estimate: release 0.2 plus the cold start's growth measured alone, times 1.30 | 3.46 |
| model at ss, fault filter_swap | 1.84 | 3.04 | estimate: release 0.2 plus the cold start's growth measured alone, times 1.30 | 3.47 |
| model at tt, fault filter_swap | 1.92 | 3.30 | estimate: release 0.2 plus the cold start's growth measured alone, times 1.30 | 3.47 |
| supply at ff | 2.76 | 2.76 | release 0.2 CI | 2.62 |
| supply at ss | 2.63 | 2.63 | release 0.2 CI | 2.40 |
| supply at tt | 2.62 | 2.62 | release 0.2 CI | 2.52 |
| pump at ff | 0.88 | 0.88 | release 0.2 CI | 0.94 |
| pump at ss | 0.83 | 0.83 | release 0.2 CI | 0.99 |
| pump at tt | 0.82 | 0.82 | release 0.2 CI | 1.00 |
| pump at tt, sample 1 | 0.85 | 0.85 | release 0.2 CI | 0.93 |
| pump at tt, sample 2 | 0.91 | 0.91 | release 0.2 CI | 0.95 |
| pump at tt, sample 3 | 0.98 | 0.98 | release 0.2 CI | 1.16 |
| pump at tt, sample 4 | 0.97 | 0.97 | release 0.2 CI | 1.04 |
| pump at tt, sample 5 | 0.96 | 0.96 | release 0.2 CI | 1.24 |
| vco at ff | 2.34 | 2.34 | release 0.2 CI | 2.56 |
| vco at ss | 2.26 | 2.26 | release 0.2 CI | 2.48 |
| vco at tt | 2.36 | 2.36 | release 0.2 CI | 2.49 |
| logic at tt | 2.18 | 2.18 | release 0.2 CI | 3.00 |
| logic at tt, fault band_search_sign | 2.26 | 2.26 | release 0.2 CI | 3.43 |
| vco_drift at ff | 1.03 | 1.03 | release 0.2 CI | 1.00 |
| vco_drift at ss | 1.06 | 1.06 | release 0.2 CI | 0.92 |
| vco_drift at tt | 1.18 | 1.18 | release 0.2 CI | 0.99 |
| pfd_reset at ff | 0.20 | 0.20 | release 0.2 CI | 0.31 |
| pfd_reset at ss | 0.20 | 0.20 | release 0.2 CI | 0.31 |
| pfd_reset at tt | 0.19 | 0.19 | release 0.2 CI | 0.29 |
| ilfd_drawn at tt (new) |  | 0.62 | estimate: the ilfd bench's run at the same corner and temperature | not run in this release |
| ilfd_drawn at tt, -40 C (new) |  | 0.81 | estimate: the ilfd bench's run at the same corner and temperature | not run in this release |
| ilfd_drawn at tt, 125 C (new) |  | 0.71 | estimate: the ilfd bench's run at the same corner and temperature | not run in this release |
| ilfd_drawn at ss (new) |  | 1.11 | estimate: the ilfd bench's run at the same corner and temperature | not run in this release |
| ilfd_drawn at ss, -40 C (new) |  | 1.00 | estimate: the ilfd bench's run at the same corner and temperature | not run in this release |
| ilfd_drawn at ss, 125 C (new) |  | 1.14 | estimate: the ilfd bench's run at the same corner and temperature | not run in this release |
| ilfd_drawn at ff (new) |  | 0.69 | estimate: the ilfd bench's run at the same corner and temperature | not run in this release |
| ilfd_drawn at ff, -40 C (new) |  | 0.73 | estimate: the ilfd bench's run at the same corner and temperature | not run in this release |
| ilfd_drawn at ff, 125 C (new) |  | 0.69 | estimate: the ilfd bench's run at the same corner and temperature | not run in this release |
| GDS of the drawn divider from its script (new) |  | 0.20 | estimate: KLayout script on two small cells | not run in this release |
| DRC of ilfd_core and ilfd_bias (new) |  | 0.50 | estimate | not run in this release |
| LVS of ilfd_core and ilfd_bias (new) |  | 0.30 | estimate: notes give seconds for signoff extract | not run in this release |
| extraction of ilfd_core and ilfd_bias (new) |  | 0.20 | estimate: notes give seconds for signoff extract | not run in this release |
| GDS and LVS of the patched copy, fault fault_ilfd_via (new) |  | 0.50 | estimate: as the two rows above | not run in this release |
| ilfd: its 27 runs on the extracted divider, increment (new) |  | 15.43 | estimate: 50% of 30.9 | not run in this release |
| trim_top: its 3 runs on the extracted divider, increment (new) |  | 4.43 | estimate: 20% of 22.1 | not run in this release |
| mmd: its 3 runs on the extracted divider, increment (new) |  | 3.18 | estimate: 20% of 15.9 | not run in this release |
| loop: its 3 runs on the extracted divider, increment (new) |  | 2.11 | estimate: 5% of 42.1 | not run in this release |
| model: its 6 runs on the extracted divider, increment (new) |  | 1.02 | estimate: 5% of 20.4 | not run in this release |
| supply: its 3 runs on the extracted divider, increment (new) |  | 0.40 | estimate: 5% of 8.0 | not run in this release |
| pump: its 8 runs on the extracted divider, increment (new) |  | 0.36 | estimate: 5% of 7.2 | not run in this release |
| vco: its 3 runs on the extracted divider, increment (new) |  | 0.35 | estimate: 5% of 7.0 | not run in this release |
| vco_drift: its 3 runs on the extracted divider, increment (new) |  | 0.16 | estimate: 5% of 3.3 | not run in this release |
| OpenROAD flow of the logic, slow and fast corners (new, release 0.4) |  | 10.00 | estimate: about 10 CPU-minutes | not run in this release |
| make unit rtl, outside signoff | 3.10 | 3.10 | release 0.2, measured by /usr/bin/time | about 3.3, the whole CI's user and system time less signoff's runs |
| virtual environment install, outside signoff | 0.50 | 0.50 | release 0.2 | included in the figure above |

## Totals

| part | release 0.2 CI, measured | budget | final CI of release 0.3, measured |
|---|---|---|---|
| signoff, hazel configuration with its faults | 139.1 | 161.9 | 206.4 |
| signoff, ilfd configuration (drawn divider, DRC, LVS, extraction, fault_ilfd_via) | | 9.2 | not built yet |
| the flow (release 0.4) | | 10.0 | not built yet |
| increment of the hazel benches on the extracted divider | | 27.5 | not built yet |
| outside signoff (tests, virtual environment) | 3.6 | 3.6 | about 3.3 |
| whole of CI, idle machine (about 120 allowed) | 142.7 | 212.2 | 209.7 by /usr/bin/time, with the drawn divider and the flow still to come |
| whole of CI, busy host, times 1.25 (under 180 allowed) | 178.1 | 264.8 | about 262 |
| largest run at one corner (25 allowed) | 15.25 (loop at ff) | 15.25, 19.0 on a busy host | 17.90 (loop at ff) |

The budget does not hold. On the idle machine it comes to about 212 CPU-minutes against about
120, and on a busy host to about 265 against 180. No run passes 25 CPU-minutes at one corner.
Release 0.2 itself was already over the idle figure (142.7).

## What must shrink

To stay under 180 on a busy host, about 68 CPU-minutes must go at idle figures, and to come back
to about 120, about 92. These are the runs that must shrink, largest first:

| runs | budget | target | saving | where the time goes |
|---|---|---|---|---|
| loop, 3 runs with the extracted increment | 44.2 | 23 | 21.2 | the repeated open run before the closed one, and the 25 ps step over all 70 reference cycles (the design review of release 0.2, W12) |
| ilfd, ilfd_drawn and their fault, 39 runs with the extracted increment | 53.8 | 30 | 24 | the fault ilfd_trim_reversed at ss (8.9) runs the search to the slow end; the ten new samples at ss and ff run the boost, drift, supply and steer cases that the sample rows do not use; ilfd_drawn repeats the ilfd bench's search on the same extracted divider |
| trim_top, 3 runs with the extracted increment | 26.5 | 12 | 14.5 | the 160 ns wait after every code change (W12) |
| model and its fault filter_swap, 6 runs | 21.5 | 16 | 5.5 | the cold start's four divider runs, each from the enable edge, could be one transient with the codes changed on the fly as the chip does |
| mmd, 3 runs with the extracted increment | 19.1 | 10 | 9.1 | five counting and held runs at ss, two of them at frequencies where the divide-by-2 fails before the MMD can be judged |
| every other run | 47.1 | 47.1 | 0 | |

The savings above come to about 74 CPU-minutes, which brings the idle figure to about 138 and the
busy one to about 172. That is under 180 on a busy host but still about 18 over the idle figure,
so the loop and trim_top must go further than the targets above, or the extracted increments
must turn out smaller than assumed. The first
extracted run of the drawn divider must be timed before its benches are added to CI.

## Not in the table

- The divider's 5-bit trim and the logic's band-search wait of about 4 us lengthen trim_top, the
  ilfd bench and the logic bench. The final CI run below measures them.
- `make crossings` runs outside CI. Its pfd_reset run at ss_cold took 9.8 CPU-seconds (commit
  23fff07). The whole target, eight benches at four crossings, is estimated at about 80
  CPU-minutes from the release 0.2 CI times of the same benches.

## Final CI run of release 0.3

`.ci/run` on a clean clone of commit f81cbbe with an empty HOME and CI=true, with a read-only copy
of shared/ beside it, on the eight-core machine. It took 37.9 minutes of wall time and 209.7
CPU-minutes of user and system time by `/usr/bin/time`, and exited 0. It ran the unit tests (470,
all passed), the RTL tests (tests/rtl/run.sh, 0 failures), `signoff run signoff/hazel.toml` and
printed signoff/pending. For its first five minutes one loop bench run of the same commit at tt ran
beside it, and the RTL tests of a run started before it and stopped also ran for about a minute,
so the machine was not quite idle. The clone's build/ was emptied for this run.

The verdict was SIGNOFF OPEN (exit 0): lock passed (2 of 2), spec was OPEN with 64 of 67 items
passed, the three failures being the flow rows on the pending list, and faults passed (3 of 3:
ilfd_trim_reversed, filter_swap and band_search_sign were each caught). The README's results table
gives every row at tt, ss and ff from this run. The logic bench's tables (tests/cases/model_corners.txt,
model_divider.txt) were written from this run's report by `make corner-table`, and the logic bench
was run on them (0 failures in 23 cases, 0 unknown outputs in the reset test, 156.1 CPU-seconds).

The CPU time of every run, read by `make cpu-record` from the run's own logs, is the last column of
the budget table above. By bench:

| bench | runs in CI | CPU-minutes | largest run |
|---|---|---|---|
| loop | 3 | 47.6 | 17.90 (ff) |
| ilfd | 24, and 3 for the fault ilfd_trim_reversed | 57.8 | 3.84 (ff, -40 C) |
| trim_top | 3 | 28.4 | 11.02 (ff) |
| model | 3, and 3 for the fault filter_swap | 22.6 | 4.25 (tt) |
| mmd | 3 | 16.4 | 6.70 (tt) |
| pump | 8 | 8.2 | 1.24 |
| vco | 3 | 7.5 | 2.56 |
| supply | 3 | 7.5 | 2.62 |
| logic | 1, and 1 for the fault band_search_sign | 6.4 | 3.43 |
| vco_drift | 3 | 2.9 | 1.00 |
| pfd_reset | 3 | 0.9 | 0.31 |
| total, 64 runs | | 206.4 | |

The budget does not hold. signoff alone took 206.4 CPU-minutes against about 120 for the whole of CI
on an idle machine, before the drawn divider's runs and the flow are added, although no run passes
25 CPU-minutes at one corner and the wall time (37.9 minutes) is well inside CI's limit. Against
release 0.2 (139.1), the ilfd bench grew by 36.7 CPU-minutes with the chip-timed calibration and
the ten samples at ss and ff, trim_top by 6.3, the model by 10.3 with the cold start's divider runs,
the mmd by 5.5 with the divide-by-2 in front, and the loop by 5.5 although its open run was folded
into one transient (its per-iteration time varies with the machine's load by up to 60% between runs,
runs/loop/run-time-release-0.3.md). The runs that must shrink are those listed above, with the ilfd
bench's chip-timed search (55 to 75 CPU-seconds of every run) and the loop first. The open item
ci_budget in signoff/pending stands until then.

## CI run of commit 066dbc2

`.ci/run` on a clean clone of commit 066dbc2 with an empty HOME and CI=true, on the eight-core
machine with nothing else running. Against f81cbbe, that commit changed the measurement code of the
loop and trim_top benches (one count from a rate, one check of the divider's last period), the
logic bench's block tables and the documents, and no circuit. It took 68.2 minutes of wall time
and 407.6 CPU-minutes of user and system time by `/usr/bin/time`, and exited 0. The verdict was
again SIGNOFF OPEN (lock 2 of 2, spec 64 of 67 with the three flow rows pending, faults 3 of 3),
and every design figure in its spec/table.md equals the README's from the run of f81cbbe.

The 56 runs of the benches that did not change took 1.42 to 2.97 times their CPU time in the run
of f81cbbe, and the loop, trim_top and logic runs 1.52 to 2.03 times. In all, signoff took 402.9
CPU-minutes against 206.4. For example, the pump at ff took 2.16 against 0.94 and the ilfd bench
at tt 3.28 against 2.19. Since unchanged benches slowed as much as the changed ones, the machine
ran slower in this run. Its speed was not measured, and the cause was not looked into. In this run
the loop passes 25 CPU-minutes at every corner (28.50 to 32.83), and on a two-core machine the 403
CPU-minutes would take about 200 minutes of wall time.

The table below is as `make cpu-record` (benches/cpu_time.py) printed it from the run's logs under
build/signoff/hazel/, in CPU-seconds and CPU-minutes.

| run | CPU s | CPU min |
|---|---|---|
| faults/band_search_sign/run/spec/logic/tt | 312.8 | 5.21 |
| faults/filter_swap/run/spec/model/ff | 345.5 | 5.76 |
| faults/filter_swap/run/spec/model/ss | 340.7 | 5.68 |
| faults/filter_swap/run/spec/model/tt | 346.6 | 5.78 |
| faults/ilfd_trim_reversed/run/spec/ilfd/ff | 330.4 | 5.51 |
| faults/ilfd_trim_reversed/run/spec/ilfd/ss | 317.6 | 5.29 |
| faults/ilfd_trim_reversed/run/spec/ilfd/tt | 183.9 | 3.06 |
| spec/ilfd/ff | 456.1 | 7.60 |
| spec/ilfd/ff_sample_1 | 214.3 | 3.57 |
| spec/ilfd/ff_sample_2 | 223.6 | 3.73 |
| spec/ilfd/ff_sample_3 | 191.5 | 3.19 |
| spec/ilfd/ff_sample_4 | 217.4 | 3.62 |
| spec/ilfd/ff_sample_5 | 234.5 | 3.91 |
| spec/ilfd/ff_temp_-40 | 398.7 | 6.64 |
| spec/ilfd/ff_temp_125 | 204.7 | 3.41 |
| spec/ilfd/ss | 391.3 | 6.52 |
| spec/ilfd/ss_sample_1 | 164.1 | 2.73 |
| spec/ilfd/ss_sample_2 | 216.4 | 3.61 |
| spec/ilfd/ss_sample_3 | 185.6 | 3.09 |
| spec/ilfd/ss_sample_4 | 229.7 | 3.83 |
| spec/ilfd/ss_sample_5 | 199.7 | 3.33 |
| spec/ilfd/ss_temp_-40 | 231.5 | 3.86 |
| spec/ilfd/ss_temp_125 | 359.6 | 5.99 |
| spec/ilfd/tt | 196.7 | 3.28 |
| spec/ilfd/tt_sample_1 | 153.4 | 2.56 |
| spec/ilfd/tt_sample_2 | 165.0 | 2.75 |
| spec/ilfd/tt_sample_3 | 179.0 | 2.98 |
| spec/ilfd/tt_sample_4 | 172.6 | 2.88 |
| spec/ilfd/tt_sample_5 | 159.6 | 2.66 |
| spec/ilfd/tt_temp_-40 | 199.8 | 3.33 |
| spec/ilfd/tt_temp_125 | 191.0 | 3.18 |
| spec/logic/tt | 302.0 | 5.03 |
| spec/loop/ff | 1969.6 | 32.83 |
| spec/loop/ss | 1709.7 | 28.50 |
| spec/loop/tt | 1845.1 | 30.75 |
| spec/mmd/ff | 456.4 | 7.61 |
| spec/mmd/ss | 820.4 | 13.67 |
| spec/mmd/tt | 817.3 | 13.62 |
| spec/model/ff | 501.4 | 8.36 |
| spec/model/ss | 469.4 | 7.82 |
| spec/model/tt | 540.7 | 9.01 |
| spec/pfd_reset/ff | 38.5 | 0.64 |
| spec/pfd_reset/ss | 53.8 | 0.90 |
| spec/pfd_reset/tt | 51.5 | 0.86 |
| spec/pump/ff | 129.5 | 2.16 |
| spec/pump/ss | 140.2 | 2.34 |
| spec/pump/tt | 132.6 | 2.21 |
| spec/pump/tt_sample_1 | 143.4 | 2.39 |
| spec/pump/tt_sample_2 | 127.1 | 2.12 |
| spec/pump/tt_sample_3 | 168.3 | 2.81 |
| spec/pump/tt_sample_4 | 160.0 | 2.67 |
| spec/pump/tt_sample_5 | 182.3 | 3.04 |
| spec/supply/ff | 336.1 | 5.60 |
| spec/supply/ss | 354.4 | 5.91 |
| spec/supply/tt | 331.5 | 5.53 |
| spec/trim_top/ff | 1206.7 | 20.11 |
| spec/trim_top/ss | 1029.3 | 17.15 |
| spec/trim_top/tt | 1084.2 | 18.07 |
| spec/vco/ff | 323.6 | 5.39 |
| spec/vco/ss | 287.8 | 4.80 |
| spec/vco/tt | 295.4 | 4.92 |
| spec/vco_drift/ff | 147.2 | 2.45 |
| spec/vco_drift/ss | 144.1 | 2.40 |
| spec/vco_drift/tt | 161.6 | 2.69 |
| total, 64 runs | 24174.4 | 402.91 |
