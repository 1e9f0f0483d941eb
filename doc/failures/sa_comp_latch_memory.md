# sa_comp: a NAND SR latch on the X nodes left a ~1 mV memory of the last decision

**Seen** (scratch ramp at tt, 0.8 mV a period, 10 kohm source): near the threshold the decisions ran
0 1 0 1 (inputs -0.8, 0.0, +0.8 mV) instead of flipping once.

**Cause.** The NAND's PMOS with its gate on xp has its drain on Q. With Q high its channel forms at full
inversion as xp falls; with Q low it is saturated. So the X node on the side of the last decision carried
more capacitance (about 0.1 fF of 3.5 fF) and lost the next race: anti-hysteresis of about 1 mV.

**Fix.** An inverter on each X node (its output is low through every precharge, whatever the state)
and a NOR SR latch on the inverters: Q = NOR(an, QB), QB = NOR(ap, Q). The ramp then flipped once
each way (tt, 10 kohm and 0 ohm). The specified "NAND SR latch" became inverters plus a NOR latch.
