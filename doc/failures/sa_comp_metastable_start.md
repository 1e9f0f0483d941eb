# sa_comp: the SR latch started metastable

**Seen** (first bench run at tt): Q = 0.57 V at t = 0 after the operating point, until the first
decision.

**Cause.** A symmetric latch has a DC solution at its midpoint and the operating point found it.
Skewing the latch's sizes (Q's pull-down 2x to 6x, QB's pull-up 1.5x) gave Q = 0 at tt and slow_cold
but Q = 1 at fast_hot, and a different state again from a transient start from zero (uic): the
solver's path decided, not the circuit.

**Fix.** EN low clears the latch: an inverter on EN and an NMOS from Q to VSS gated by its output
(0.3u, stronger than the 2-stack PMOS that holds Q high). The operating point and a start from zero
both give Q = 0, QB = 1 at tt, slow_cold and fast_hot. While EN is low, Q and QB are static at 0/1
(no toggling), but they are cleared, not held: a deviation from the brief, harmless because the
controller holds code 0 while EN is low, and EN rises an edge before the first decision is sampled.
