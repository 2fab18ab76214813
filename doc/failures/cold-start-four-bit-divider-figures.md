# Cold start on the four-bit divider's figures

## What failed

After the five-bit divider and its logic were merged, the cold start under Icarus on the tt figures
of the last model run (tests/cases/cold_start/model_tt.txt) locked in one attempt but tripped two
model assertions. The MMD saw 0.8899 GHz against its 0.8016 GHz bound while the search tried code
16. Three tests of tests/test_cold_start.py failed on it.

## Cause

The model run still measured the divider with its own four-bit search (benches/blocks.py) and
passed only the code found, the rate there and the step to the next code. With the measured ends
left out, cold_start_tb.sv extends that step from the code found to code 31. The four-bit step of
0.0399 GHz taken 25 codes up gave a free rate of 1.49 GHz at code 31 and 0.89 GHz at code 16, so
the divider's output ran over the MMD's fmax during the search. The five-bit divider's real rate
at code 16 is about 0.55 GHz.

## Fix

The model run now takes the divider's figures from the ilfd bench's calibration (benches/ilfd.py)
at the corner and passes the free rates at code 0 and code 31 that it counts (FREE_LOWEST_GHZ and
FREE_HIGHEST_GHZ), beside the code found and its rate. The second search in benches/blocks.py is
removed. At tt the model run found code 12 at 0.4922 GHz with 0.2853 and 0.7293 GHz at the ends,
the ilfd bench's own figures, and the cold start locked with no assertion
(runs/model/cold-start.md).
