# ilfd bench: operating point falls back to a transient run

## What failed

The first version of the bench started the ring with an .ic on one master latch. At tt and
-40 C the operating point of the runs through the whole MMD failed gmin and source stepping,
and ngspice fell back to its transient operating point, which took 16 minutes for one run. The
run at tt and -40 C timed out after 30 minutes. With a start current in place of the .ic, a
free-running run at tt and -40 C (trim 12) still fell back the same way.

## How it was seen

signoff sim at tt with the -40 C end, and the logs' "Transient op started" notes. The MMD alone,
with fin held at 0 or at vdd, also needs gmin stepping at tt and -40 C.

## Cause

The TSPC cells leave dynamic nodes with no DC path while their clock is held, and the default
transient operating point runs for 10 us, through thousands of cycles of the free-running ring.
A shorter transient operating point (20 ns) converged but left vref from beta_bias still
settling, which moved the first measured div periods by 3%.

## Fix

A 30 uA current into one master output, present at the operating point and removed after
300 ps, starts the ring from one side, and the decks set rshunt = 1 TOhm, which gives every node a
DC path without a measurable current. The operating point now converges directly, and the same
case runs in 8 s with its first period already at the settled 16.29 ns.
