# Whole loop: no operating point at ss

## What failed

The first whole-loop run at ss spent over ten minutes in its 120 ns open run, and a run at ff
timed out at 30 minutes. At ss every stepping method failed (dynamic gmin, true gmin, source
stepping) and ngspice fell back to its transient operating point.

## How it was seen

The loop_open.log of the ss run. Operating points of parts of the loop at ss, run one by one,
converged for the bias alone, the VCO alone (true gmin stepping), the divider chain with its
input held at vdda, and the detector with the pump and filter. The VCO together with the
divider chain (ilfd_core, scl_to_cmos and mmd) did not, with or without .ic on the ring, the
latch and the converter's AC-coupled gates.

## Cause

The VCO needs true gmin stepping. The divider chain needs its dynamic nodes, the TSPC
registers behind their keepers and the converter's AC-coupled gates, tied down more than
gmin stepping alone does. Each converges alone, but not both in one circuit.

## Fix

The loop deck sets `.option rshunt=1e12`, a 1 Tohm shunt on every node. At 1 pA per volt it
is far below the pump's own 12 pA of leakage into vctl at 125 C, and the operating point at
tt and ss then converges by true gmin stepping in a few seconds. The .ic on the ILFD's outputs
had named the ports of ilfd_core (xpll.xilfd.outp), which do not exist inside the instance,
and ngspice ignored them with a warning; the deck now names the nets (xpll.scl_p), and
benches/spice.py fails a run on an .ic for a node that does not exist.
