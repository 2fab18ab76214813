# Loop bench: the open run too short for the MMD's retimed start

## What failed

The clean-clone CI run of commit 344f9e3 ended with an error on the loop bench at ss: "2 divider
edges before release, 3 needed". tt and ff ran to the end.

## Cause

The loop bench first runs the loop open for 3.5 reference periods (70 ns) to measure the VCO's
frequency at the lock point, and needs three divider edges in that run. Since the MMD's run gate
is armed from run and run is retimed on the input's rising edge (doc/failures/top-divider-start-runt.md),
the first divider edge at ss came at 30.6 ns, and the third would have come at 70.6 ns, just
after the run's end. At tt the third edge still came in time.

## Fix

The open run lasts 4.5 reference periods. The closed run already places its release from the
edges it sees, with at least three before it, so it needed no change.
