# Controller: a SAR landing on UP's sign dives below the load

**Seen** (model, round 2, `python3 model/run.py bench -P LAND_SAR=1`): with the landing "step back
by 32, then a SAR whose step halves every period with UP's sign", the code at tt, 0.5 mA went
64 -> 48 -> 40 -> 36 -> 34 (load code 46), VOUT then fell through VDROOP and the droop search
jumped again: a repeating cycle at some corners (fast_hot start-up never settled, 112 mV ripple).

**Cause.** After the landing VOUT is above VREF for several periods while the current is already
below the load (UP is the sign of the voltage error, not of the current error; DR-2). Every one of
those decisions moves the code further down.

**Fix.** The landing steps back by 32 and hands over to track at once (LAND_SAR = 0). Track's
reversal move is max(KICK, run/2 + 1): a run of r one-LSB moves crossed the load's code near its
middle (VOUT's extremum), so moving back by r/2 lands near it and the slow track swing dies in about
one cycle. The SAR is kept only to finish a release search, where the first step is half of a cut.
