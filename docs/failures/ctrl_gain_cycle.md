# ctrl: the adaptive gain locked into a 4-up, 4-down cycle (loop model)

**What failed.** With the adaptive-gain PD, the gain doubled on every run of N_RUN = 4 equal
decisions, also inside a search. Model, `model/run.py limit`, LSB 15 uA, 0.5 mA: a period-8 cycle
(code 12, 18, 20, 22, 26, 20, 18, 16) with the gain between 2 and 4 LSB, and 31 mV p-p ripple
(specification 10 mV). It never returned to track.

**Cause.** Each reversal halved the gain and each run of 4 doubled it again. A run of 4 is exactly
what the cycle at gain 2 produces, so the cycle sustains itself.

**Fix.** Inside a search (gain above 1 LSB) the gain doubles only after 2·N_RUN equal decisions,
and N_RUN = 5 from track. The same case now gives 7.9 mV p-p with no search. The track cycle at
light load still reaches 5 equal decisions at LSB 10 uA and 100 to 250 uA, and there the gain
rises in steady state (docs/controller.md, Open items).
