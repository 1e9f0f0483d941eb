# Controller: after a load release the code fell by 1 LSB a period

**Seen** (schematic, tt, step bench, RTL of commit a932e0d): after the 500 -> 50 uA release the code
fell from 45 to 0 over 2 us; VOUT overshot by 207 mV and was not back within 20 mV after 3.5 us.
The run path (N_RUN = 5 equal decisions double the gain, up to 8 LSB) did not speed it up: the
gain doubled only every 2 N_RUN periods inside a search.

**Cause.** Each period of 450 uA excess adds 45 mV; a downward path that needs 5 periods to start
and 10 more to double twice lets several hundred millivolts build up, which at 50 uA drains only
at 5 mV per period.

**Fix** (round 2): a release search (DOWN). N_DN = 3 decisions above VREF in a row (and at least
2 more than the run below VREF before it, at most N_DN + 2) cut the code by a quarter at once; each
further period above VREF halves it; when UP returns, half of the last cut is given back and a SAR
finishes. A DROOP during DOWN gives the last cut back. Model, tt: the step bench's release
overshoot 80 mV (was 209 mV in the model, 207 mV schematic), recovery 1.8 us.
