# Logic bench: divider_drop locked on its first attempt once the divider model took the bench's lock range

## What failed

After the divide-by-2 model took its lock range from the ilfd bench's figures (0.45 to 1.60 GHz at every corner in the release 0.2 CI run), divider_drop failed one check. The divider, knocked out of lock by the first detector pulse for 2 us, locked again by itself and the loop locked on its first attempt after 31.2 us, where the case expects the lock timeout and a second attempt.

## Cause

With the old fixed range of 0.87 to 1.18 of twice the free rate, the VCO left the divider's range while the divider was out, so the divider stayed out for the rest of the attempt. The measured range is far wider, so the VCO stays inside it and the divider recovers when the upset ends. The logic did what it should in both runs: lock was never reported while the divider was out of lock.

## Fix

The case now holds the divider out for 10.5 us, past the 10 us lock timeout, so that it stays out for the whole first attempt as the case intends. Its checks are unchanged. It passes, with the count rule passing in 436 of the 500 detector cycles spent out of lock, and lock on attempt 2 after 61.92 us.

Two more cases needed new set-up figures in the same change. no_lock's upper bound on the time to cal_fail rose from 90 to 120 us, because each attempt now has a fifth trim bit and the 4 us band wait (104.72 us measured). band_wait_ff first assumed that band 17 is under 1.0 GHz at ff, but the model's band step there is 1.5%, so the case now checks that the search ends at the last band at or above 1.0 GHz (band 17).
