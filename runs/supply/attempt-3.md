# supply_jitter, attempt 3

Attempt 2 plus:

- Xcfix, 0.8 pF from vbp_fix to vdda in the replica
- tail capacitor to vdda raised to 0.4 pF
- diff_to_cmos input pair low-threshold, tail l=0.5 w=12, bias resistor l=30

Run as attempt 2: `python3 build/work/vcosupply/runbench.py build/work/vcosupply/candR supply <corner>`.

| corner | band | vctl (V) | tie_pp_ps | duty_pct |
|---|---|---|---|---|
| ss | 1 | 0.889 | 12.34 | 49.18 |
| tt | 7 | 0.929 | 10.93 | 48.94 |
| ff | 20 | 0.950 | 14.33 | 49.09 |

The row is met. At ss the lock band moved to 1, close to the fast end of the bank, because the tail capacitor slows the ring. A variant with the control devices at 0.42 um and a 0.53 pF tail capacitor, run the same way, locked at ss in band 0 at 0.78 V with 12.77 ps, and at ff gave 14.91 ps; it was dropped.
