# Controller: the start-up's bounded wait raised the code while the 1 nF was still charging

**Seen** (schematic, tt, startup bench, RTL of commit a932e0d): the code sat at 64 for W_HOLD = 8
periods while VOUT was still charging normally (about 0.5 V, below VDROOP), so the bounded wait
raised it to 128. VOUT overshot by 78.5 mV; the PD with G = 16 then rang for about 4 cycles of
1.5 us (start-up 4.08 us). In the step bench at 50 uA the same start-up ran VOUT to 1.11 V, and it
was still at 0.98 V when the step came 4.5 us later (the 1 nF discharges at 50 mV/us at 50 uA).

**Cause.** Eight periods are shorter than the normal charge of 1 nF from 0 to 0.87 V with 64 units
(about 9 to 15 periods at tt, from 0.5 V/us at 0.5 mA); the re-raise by S0 = 64 doubled the excess
current at the crossing. The landing (S0/2 back, then PD with G = 16 halving at each reversal)
left that excess for several periods.

**Fix** (rtl/elbow_rail_ctrl.sv, round 2): at start-up only, the wait is W_HOLD = 16 periods and
the re-raise is 2^R_LOG2 = 32; after a droop in regulation the wait is W_DROOP = 4 (a droop that
one jump does not stop keeps falling). On DROOP clearing the code steps back by 32 and track takes
over at once, with the reversal move max(3, run/2 + 1). Model (python3 model/run.py bench): tt
start-up 2.61 us, overshoot 40 mV; transistor figures in docs/controller.md.
