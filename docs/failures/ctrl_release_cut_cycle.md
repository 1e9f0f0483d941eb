# Controller: the release cut and the droop jump make a cycle at 100-250 uA (open)

**Seen** (model, round 2, `python3 model/run.py limit`, nominal offsets): at 100 and 250 uA the
steady state is a cycle of 0.6 to 1.5 us: a release cut takes the code to 0 to 3, VOUT falls through
VDROOP, the droop search jumps by 64 (six times the load's code), the landing leaves about 34,
three decisions above VREF start the next cut. Ripple 73 to 150 mV at LSB 7.9 to 13.2 uA, 9 to 26
search entries in 10 us; at LSB 13.2 uA the same happens at 1 mA. At 50, 500 and 750 uA there is no
search and the ripple is 1.6 to 7 mV.

**Cause.** Both searches are sized for the 450 uA step: S0 = 64 and a cut of a quarter, then a
half each period. At light load the jump is far larger than the deficit, and the cuts continue
while VOUT, still above VREF, is already falling.

**Tried** (model only): a cut every 2 or 3 periods instead of every period (W_DN = 2, 3: the cycle
stays, undershoot up to 147 mV); giving back a quarter of the cuts' sum when UP returns (loadreg
worst level 18 / 21 / 30 mV at the three LSBs, but the tt start-up at 0.5 mA then cycled); a droop
within 16 periods of a release search jumping by half the cuts' sum instead of S0 (light-load
cycle gone at LSB 7.9 uA, but the step bench's droop then came within that time: undershoot 150 to
207 mV). None kept: the round-2 RTL is the one run on transistors.

**Fix:** not yet. The next step is a droop jump sized by the code (for example max(16, code) rather
than 64 when the code is small) with the landing sized the same way, checked on the limit, step and
loadreg records together.

**Round 3** (model, seven corner/VIN cases, `python3 model/run.py --cross --phases 10`): the give-back
when UP returns in DOWN is now 2^(msb(entry code) - 3) with a SAR from half of it (rather than half
of a last cut of 0 to 2 codes), and DROOP in DOWN jumps at once. Worst loadreg level 57 / 37 / 53 mV
at VIN 1.3 V (round-2 rules in the same model: 121 / 102 / 78 mV) and 17 / 15 / 18 mV at 1.1 V
(21 / 18 / 20). The cycle still runs at 250 uA at every case (60 to 175 mV p-p). Interpolating the
load's code from the window crossings was tried and not kept (ctrl_window_interp.md). Still open.
