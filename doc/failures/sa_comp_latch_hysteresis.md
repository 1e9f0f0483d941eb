# sa_comp: the first sizing decided by the SR latch's state, not by the input

**Seen** (scratch transient at tt, first sizing: tail 1u/0.13u, latch pairs at 0.13 um, NAND SR latch
on the X nodes): with INP - INN = +-10 mV, 0 ohm source, xp fell on every edge; Q stayed 1.

**Cause.** Two things together. The full-width tail collapsed the common source to 0 V within 0.2 ns,
so the pair worked at 0.45 V overdrive (gm/I ~ 4 /V) and the pre-amplification ahead of the latch was
about 2. And each X node drove a NAND input whose gate capacitance depended on the latch state (the
NMOS under the X input had its channel at Q's voltage when the other input was low): the node of the
present state was lighter and won again.

**Fix.** Tail 0.5u/0.5u, a current limit: the pair integrates at low overdrive (more gain ahead of the
latch, smaller kick); latch pairs at L = 0.2 um; X-driven NMOS at the bottom of the stacks. Decisions
at +-1 mV then followed the input (tdec 0.8 ns at tt). See sa_comp_latch_memory.md for the rest.
