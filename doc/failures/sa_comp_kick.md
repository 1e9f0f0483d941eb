# sa_comp: kick shift of 2 mV with the gates on the pins

**Seen** (scratch ramp at tt, 0.8 mV a period, gates reached through ~0.6 kohm only): offset +1.6 mV
with the 10 kohm source, -0.4 mV with 0 ohm: a shift of about 2 mV, at the DR-7 limit at tt alone.

**Cause.** When the tail fires, the pair's channels form and draw ~2 fC from the gates. Behind 10 kohm
the 1 pF pin drops ~2 mV and recovers in 10 ns, after the decision; the INN side (1 nF) does not move.

**Fix.** The same network on both inputs inside the cell: rppd 0.5 x 19 um (9.9 kohm) to the gate and a
0.5 pF cmim on the gate. The gate's kick is then set by the internal RC (5 ns), the same on both sides
whatever the source, and is common-mode. The shift fell to 0.5 mV (0.5 mV ramp steps) and, in the
final cell and bench, reads 0.75 mV at tt, slow_cold and fast_hot (+-0.3 mV from the ramp's grid).
What remains is the 10 kohm side's slower recovery from the precharge kick.
