# Step recovery: landings after a droop came out high

**Seen.** With rule set T5 the whole IP recovered from the 50 to 500 uA step in 2.31 us at ss,
105 C, VIN 1.1 V (the slow corner's passives) when VDROOP was crossed just after a rising CLK
edge, and in 2.00 us at typical when the step came 4 us later than the step bench placed it. The
step bench of commit e4f617a shows both (rows recovery_ss_hot: 2.31 and 2.30 us at phases 0 and
10 ns; recovery_tt_late: 2.0016 us after the edge at 9.01 us, phase 94 ns; schematic sa_comp,
extracted array_core). The undershoot held (at most 114 mV). The sign-off runs had passed because
the step bench ran at three corners, one phase and one state of the limit cycle, and the loop
model's step record at ten phases of one state.

The model's step record, widened to fifteen cases (the crossings of process and temperature
added to the corner table by `make model-fits`) and to eight consecutive periods of the limit
cycle at each of ten phases, gave T5 53 of 1200 steps over 2 us: 28 at ss / 105 C VIN 1.1 V, 22 at
ss / 105 C VIN 1.3 V (some never settled), 2 at tt / 105 C VIN 1.3 V and 1 at slow_cold VIN 1.3 V.

**Cause.** A landing after a droop handed the track a code 7 to 17 codes above the load. The
track walks that off one code a period and cuts it first at the 12th sample above VREF, so VOUT
stays 26 to 33 mV above its final mean for more than a microsecond. Three paths led there:
- ss, 105 C, VIN 1.1 V (unit 5.4 uA, load 92 codes): code 11, jump to 44, raises to 76, 108 and
  140. VOUT was already rising through the last raise, and DROOP cleared in the period after it.
  The landing's correction toward the last code (half of c - m after 8 periods) put it at 109.
- typical: the first landing (41) fell just below a 46-code load and VOUT went through VDROOP
  again. The second droop jumped the full 32 codes to 73, and its one-period interval landed on
  the midpoint, 56 after the lift.
- ss, 105 C, VIN 1.3 V: a droop of four periods cleared with VOUT 7 mV below VREF and rising at
  36 mV a period. The lift passed VREF in its first period and handed the track 49 for a 42.5-code
  load (model). The first cut at the 12th sample came after VOUT had reached 0.926 V, and the
  track's ringing after that cut ran five samples above VREF and released to code 0.

**Fix (set W12).** Three rules, each at one of the paths, and a fourth for the ringing after the
third:
- When DROOP clears in the period after a raise, the landing's correction is taken toward the
  code before that raise (c - 32).
- A droop from a lift jumps 16 codes, the next binary step, not 32.
- A lift that passes VREF in its first period hands over to FIRST_RUN, a track whose first run
  above VREF is cut by an eighth at its 6th sample; the first run's cut at the 12th sample and
  release at the 16th stay.
- In FIRST_RUN a VREF crossing after a walk of 5 periods or more moves back by half the walk (the
  track's own rule from 8 periods), and the controller stays in FIRST_RUN until a walk is shorter.
  With set W7, which had the first three rules alone, the step at ff, -40 C, VIN 1.3 V (bcs
  passives, the crossing 90 ns after the edge at 5.01 us) recovered in 2.74 us on transistors:
  after the early cut the code walked 7 periods up from 3 codes under a 27-code load, moved back
  only 3 at the crossing, stayed above VREF for 5 samples and released to code 0. W12 gives 0.54 us
  there.

FIRST_RUN is an unused bit pattern of the mode register, so the flop count stays at 43.

**Sets tried.** Each from T5 unless named. `python3 model/run.py step` on the fifteen cases
(1200 steps); the whole score where a limit column is filled (limit nominal / pair / alone of
90 / 360 / 180, walk of 1050 levels, second of 90, light of 225). The names V2 and V9 have no row: no
score of a set under those names is kept.

| set | change | step over 2 us | worst recovery (us) | limit | walk | second | light | kept |
|---|---|---|---|---|---|---|---|---|
| T5 | reference | 53 | not settled | 0 / 4 / 1 | 122 | 2 | 18 | no |
| V1 | correction after 8 periods 1/4, not 1/2 | 25 | not settled | | | | | no: ss / 105 C VIN 1.3 V |
| V3 | the first run's cut at the 6th sample, release at the 10th | 105 | 3.12 | | | | | no: the release fired in the ringing after the cut |
| V4 | V1 and V3 | 63 | 2.98 | | | | | no |
| V5 | the first run cut at the 6th and the 12th sample | 44 | 3.15 | | | | | no: at VIN 1.3 V the early cut fell below the load |
| V6 | V5 and V1 | 44 | 3.15 | | | | | no |
| V7 | corrections 1/4, 1/8 and 0 | 14 | 4.54 | | | | | no |
| V8 | V7, the lift and the refill hold 1 period | 1 | 3.46 | 0 / 0 / 0 | 146 | 2 | 14 | no: walk, at slow_cold VIN 1.3 V from start-up and at tt VIN 1.1 V at 1 mA |
| V10 | V8, a one-period droop lands a quarter of the way up from the code before its jump | 6 | 4.07 | 0 / 1 / 0 | 162 | 2 | 14 | no: a walk level 168 mV off |
| V11 | V10 and V5's early cut after a lift that never walked | 11 | 4.07 | 0 / 1 / 0 | 165 | 2 | 14 | no |
| V12 | V8 and the same early cut | 4 | 2.61 | 0 / 0 / 0 | 156 | 2 | 14 | no: walk |
| V13 | V7, only the droop's lift holds 1 period | 1 | 3.46 | 0 / 5 / 1 | 144 | 0 | 18 | no: a deep droop to 1 mA at VIN 1.1 V lands 24 codes low and moves back late |
| V14 | V13 and V10's one-period landing | 12 | 4.07 | 0 / 7 / 1 | 147 | 0 | 18 | no |
| W1 | the correction toward the code before a raise that DROOP clears in the period after | 38 | not settled | | | | | no: tt at 1.2 V and ss / 105 C VIN 1.3 V |
| W2 | a droop from a lift jumps 16 | 53 | 4.09 | | | | | no: ss / 105 C |
| W3 | W1 and W2 | 24 | 3.82 | 0 / 5 / 1 | 104 | 2 | 18 | no: ss / 105 C VIN 1.3 V |
| W4 | W3 and V13's hold | 24 | 3.35 | | | | | no |
| W5 | W3, an early cut at the 6th sample after a lift that never walked | 10 | 2.78 | 0 / 5 / 1 | 131 | 2 | 18 | no: the cut after a lift that held 3 periods fell below the load |
| W6 | W5, the early cut at the 5th sample | 8 | 3.32 | | | | | no |
| W7 | W5, only after a lift that passed VREF in its first period | 0 | 1.99 | 0 / 5 / 1 | 109 | 2 | 18 | no: 2.74 us on transistors at ff, -40 C, VIN 1.3 V (above) |
| W8 | W7, the early cut at the 5th sample | 4 | 3.33 | | | | | no |
| W9 | W7, the early cut by a sixteenth | 7 | 2.64 | 0 / 5 / 1 | 104 | 2 | 18 | no |
| W10 | W7, the early cut at the 7th sample | 19 | 2.85 | 0 / 5 / 1 | 113 | 2 | 18 | no |
| W11 | W7, only after a droop of 2 periods or more | 0 | 1.99 | 0 / 5 / 1 | 114 | 2 | 18 | no: a walk level 23.6 mV off |
| **W12** | W7, a move back of half the walk from 5 periods while settling | **0** | **1.69** | **0 / 5 / 1** | **110** | **2** | **18** | **yes** |

Lowering the correction everywhere (V1, V7) fixes ss, 105 C but not a deep droop at VIN 1.1 V:
stepping to 1 mA from 250 uA at tt VIN 1.1 V, the interval's mean is 32 % below the load (the
units deliver half as much again at 0.76 V), and a correction of a quarter lands 24 codes low.
The correction that the droop needs depends on how deep VOUT went, which the comparators do not
tell; the raise's timing does tell whether VOUT was already coming back.

**Result.** On the model (`python3 model/run.py --keep`, set W12, fifteen cases): no step of 1200
over 2 us, the worst 1.69 us (tt, VIN 1.3 V) and undershoot at most 118.7 mV (ss / 105 C, VIN
1.1 V); the other records as in the table's last row. On transistors (schematic sa_comp, extracted
array_core, commit 7290659): run S9 gives recovery_ss_hot 1.02 and 1.01 us and recovery_tt_late
0.64 us, and the step bench's three corners as before (undershoot 65.9 / 84.3 / 62.3 mV, recovery
0.49 / 0.68 / 0.42 us). Record XS1 (doc/crossings.md), the step at every crossing of VIN 1.1 / 1.3 V
and -40 / 105 C with tt, ss and ff transistors, three phases and two states of the limit cycle:
72 of 72 within 2 us, the worst 1.45 us at ss, 105 C, VIN 1.1 V, undershoot at most 114.3 mV.

**What it cost.** In run S9 the loadreg bench's mismatch sample 3 at tt, VIN 1.1 V misses in its
1 mA level (4 searches, 20.0 mV p-p), which set T5 met there (run S8). The droop from 50 uA to
1 mA raised to 141 and 173 and DROOP cleared in the period after the last raise, so the first rule
took the correction toward 141 and landed at 121, about 30 codes under the load; VOUT sat just above
VDROOP (871 to 874 mV) and fell through it again, a second droop jumped 16 (the second rule), and
the lift landed 12 codes low, which the track walked one code a period through the judged window.
A deep droop at VIN 1.1 V is the case where the correction must lean toward the last code (above:
V1, V7), and the raise's timing does not tell it apart from the ss, 105 C case. It stays in the
pending rows loadreg_no_search_mismatch and loadreg_ripple_mismatch, not mended here.
