# pump bench: mismatch read from a transient ramp

## What failed

Two faults came up while writing the up/down mismatch measurement.

- A .dc sweep of vctl took about a minute a sweep in signoff's runs, against 2 s by hand,
  because under ngbehavior=hsa (signoff's .spiceinit) beta_bias needs gmin stepping at every
  point. Eight sweeps would have used half the bench's time.
- The transient ramp that replaced it first reported 1.1% and then 3.9% mismatch at tt, where the
  operating points gave 0.1%.

## How it was seen

Timing the decks with and without each line of signoff's .spiceinit, and plotting the sink and
source currents against time for the ramp runs.

## Cause

The first ramp turned round only 100 ns after the pump changed state, and the idle branch was
still recovering from its rail. The second error was trapezoidal ringing: the current into a
node forced by a voltage source alternates by about 1.3 uA from one time point to the next, and
the end of the hold period fell on the working range's edge.

## Fix

The ramps run from 50 mV outside the working range, turn round after 500 ns, and each sample is
the mean of two neighbouring time points. The clocks are held still in these runs. Mismatch now
reads 0.14% at tt, in agreement with the operating points, and the four runs take about 10 s.
