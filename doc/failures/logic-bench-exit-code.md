# Logic bench: a planted fault taken for a crash

## What failed

In the clean-clone CI run of release 0.2 (runs/signoff/ci-release-0.2.md) the fault
band_search_sign was not counted as caught, although the patched logic bench reported
failures = 50.

## How it was seen

signoff's faults check: "no item of spec:logic_bench went from pass to fail (error logic_bench: 1
of 1 runs gave no value: ... the command of bench logic exited with 1)".

## Cause

tests/rtl/logic.sh exited 1 whenever a figure was not zero. signoff takes a command bench that
exits non-zero as a run that gave no value, so the row was void rather than failed, and a void
row is no catch.

## Fix

The script exits non-zero only when a run broke (a build error, a simulation that exits
non-zero, or no result line). A bench that ran exits 0, and its failures figure carries the failed
checks, which the logic_bench row judges. Checked by hand on the clean bench (failures = 0) and
on a copy with the patch applied (failures = 50), both exiting 0.
