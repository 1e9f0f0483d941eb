# ctrl: the first search rang and ended far from the load (loop model)

**What failed.** The first cut of the search followed the plan as written. On DROOP it jumped by
S0 = 128 and skipped the next decision. It held while DROOP stayed set. When DROOP cleared, it
halved the step every period with UP's sign (and in a second try, it moved back first). Model,
`model/run.py step`, LSB 10 uA: code 3 -> 131, and VOUT overshot to 1.05 V. The halving with UP = 0
then drove the code to 11 to 19 (the load needs about 36). VOUT fell back through the window, and
the next +128 started a ring. Undershoot was 125 to 397 mV, and recovery never came within 6 us.
Start-up at LSB 15 uA overshot to VIN.

**Cause.** UP is the sign of the voltage error, not of the current error. After a droop is
refilled, VOUT stays above VREF for several periods while the current is already right or short.
Halving with UP's sign then walks the code down past the load. S0 = 128 sized at 6.3 uA and
VDS 0.2 V gives 1.3 to 1.9 mA at LSB 10 to 15 uA, so one period of it overshoots VOUT by up to
100 mV. The skipped decision was not stale with a 14 ns code latency: it often already showed
DROOP cleared, and skipping it added a period of full excess.

**Tried, also failed.** Halving timed by crossings of VREF or the droop threshold, with timeouts
(`W_HALVE`). A timeout had to either move with UP's sign, which is wrong while VOUT returns from an
overshoot, or hand over to track, which gives slow relaxation oscillations through repeated DROOP
jumps. Neither held the limit cycle at all loads: 50 to 300 mV p-p at some loads.

**Fix.** One PD law with an adaptive gain (rtl/elbow_rail_ctrl.sv): the gain halves at each
reversal and doubles on N equal decisions. The droop search hands over to this PD at gain S0/4
after moving back by S0/2 when DROOP clears. S0 = 64: with the triode array at the droop's VDS it
covers 450 uA at 6.3 uA, and the bounded re-raise covers the rest. No stale skip. Undershoot is now
72 to 78 mV at the worst phase. Recovery is still over 2 us at one or two phases
(docs/controller.md, Open items).
