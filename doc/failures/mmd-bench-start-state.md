# mmd bench: first period counted from an arbitrary start state

## What failed

The first version of the mmd bench reported a wrong division at tt and 0.5 GHz in the
held-modulus case: one period of 4 input cycles where 8 were expected. Every other
period was right.

## How it was seen

The bench's own count printed `held: fails, 20 periods, 1 wrong [(8, 4)]`. The div edges
after the release of run were 1.5, 4 and then 8 input periods apart.

## Cause

The operating point leaves the TSPC cells and the p registers in any state, including
states that a running divider never reaches (for example a cell's end-of-cycle register
set while the next cell's is clear). With run low from time zero the clock gate closed at
once on such a state, so the first period after release was a partial cycle. The divider
was working. The measurement counted a period that no correct divider is required to get
right.

## Fix

The bench drops the first div edge after the release of run and counts from the second,
by which time the chain has made one full pass and the state is the one the running
divider always returns to. A separate run at tt (run low for 100 ns mid-run) and at ss
(run low for 2 us at 125 C) showed the divider stopping in that state and giving its next
div edge on the tenth input edge after release at M = 10.

## Two short periods (release 0.2)

Since the MMD's run gate stays shut from power-up until run rises, the cells leave their
operating-point state only after the release. At ff, 1.89 V, -40 C with high passives the div
edges after the release came 2, 4 and then 8 input cycles apart at M = 8, and the held case
failed on the period of 4. The bench now drops two div edges after the release, and its
counting run is one period longer to keep eight counted periods
(runs/mmd/run-gate-arming.md).
