# Model bench: the model's step met a different point of the limit cycle

**Seen.** In the CI run of commit 0ef6fe8 the row model_agreement missed at tt: the model's
undershoot was 75.7 mV against the transistors' 65.8 mV, 15.01 % against the limit of 15 %
(slow_cold and fast_hot within 0.5 %). Both steps came at the same instant and the same CLK phase.

**Cause.** The code in effect when the load steps. Before the step the transistors' code had
just moved up a crossing's move back (3, 6, then 6 in the three periods before the step), the
model's down (5, 2, then 2): 4 codes less at 10.7 uA each for the two periods until the droop
jump, about 8.6 mV more undershoot. The array and comparator figures were right: over the same
climb periods at tt, VIN 1.1 V the model's array current matched the transistors' to 0.3 %
(8.40 against 8.40 uA a unit at VOUT 0.844 V, loadreg run). After 5 us the model's limit cycle
is not at the transistors' point of it, because a fraction of a mV decides each crossing.

**Fix.** benches/model_bench.py runs the model's step at the transistor step's instant and at
each of the nine periods after it, all at the same CLK phase, and keeps the run whose codes in the
three periods before the step are nearest the transistors' (the sum of their differences). It
prints the periods it moved (model_shift_periods) and the distance left (model_code_distance).
On the same transistor step (R8mwd at tt) the matched run, 8 periods later with distance 0, gave
66.1 mV, 0.39 %. With the rule set T7 (doc/failures/ctrl_rebuild_rule_sets.md, the transistor
round) the bench at the three corners gave 0.20 to 0.47 %, with distance 0 at slow_cold and
fast_hot and 2 at tt (`signoff sim signoff/elbow_rail.toml model`, extracted array_core).
