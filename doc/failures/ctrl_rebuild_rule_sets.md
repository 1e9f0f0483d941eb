# Controller rebuild: the rule sets scored on the model

The bracket search of the second landing searched at constant loads (Design review, R-1, R-17) and
swung the code for 2 us after a step (R-16). It was replaced by a rule set chosen on the loop model's
score matrix before any transistor run. This note keeps every set that was scored, kept or not, with
the cause read in its trace.

## The score matrix

`python3 model/run.py` (the `score` records) runs the controller RTL in the loop model over nine
cases: each corner at VIN 1.1 and 1.3 V, tt at 1.2 V and the ff / -40 C crossing. It counts the
points that fail:

| record | points | a point fails when |
|---|---|---|
| limit, nominal | 54 (9 cases x 6 loads, 50 uA to 1 mA) | a code move over 3 or VOUT ripple over 10 mV p-p from 10 to 20 us |
| limit, offset pairs | 216 (the four sign pairs at +-10.6 mV) | the same |
| limit, VREF comparator alone | 108 (+-14.2 mV) | the same |
| settled walk | 630 (9 cases x 7 levels x 10 clock phases) | mean beyond 20 mV, ripple over 10 mV or a code move over 3 in a level's last 1.5 us, from 2.5 us after its step |
| step 50 to 500 uA | 90 (9 cases x 10 phases) | undershoot over 120 mV or recovery over 2 us |
| start-up | 18 (0.5 and 1 mA) | over 10 us to within 20 mV, or over 50 mV of overshoot |
| second step inside a search | 54 | not settled, mean beyond 20 mV, or a search in the last 2 us |

The walk is start-up into 50 uA (6 us), then 250 uA, 1 mA, 500 uA, 100 uA, 50 uA and 1 mA, 4 us each.
It holds the transistor walk's transitions except 50 uA to 1 mA, and adds 250 uA. The review's
matrix had six levels (540 points) and a 15 mV offset pair, so its counts and these differ for the
same rules.

Two corner tables were used. Every set up to B16 and H31 was scored with the hand-fitted table of the
second landing (model/run.py at commit 48c84f0). The kept set was scored again with the table that
the model_blocks bench now makes from the transistor blocks (model/fits.csv, `make model-fits`): its
comparator timing is 0.2 to 0.5 ns faster and its LSBs agree within 0.5 %.

## Baselines from the review

| set | review's matrix | this matrix: limit nom / pair / alone, walk, step, start-up, second, flops |
|---|---|---|
| committed bracket search | limit 9 / 54, 53 / 216 | 9 / 53 / 30, walk 379, step 28, start-up 1, second 16, 49 flops |
| C1 | 3 / 54, 21 / 216, walk 228 / 540, recovery 3.28 us | 10 / 52 / 20, 412, 27, 7, 21, 35 flops |
| V4 | 0 / 54, 10 / 216, walk 191 / 540, recovery 1.18 us | 11 / 54 / 27, 371, 10, 2, 19, 43 flops |
| E6 | 0 / 54, 2 / 216, walk 109 / 540 | 0 / 13 / 2, 209, 7, 2, 4, 42 flops |
| E7 | 5 / 54, every settled mean within 7.6 mV | 1 / 19 / 4, 173, 6, 1, 4, 42 flops |

Where the architecture's text left a detail open, the reading is stated in the trial's record:
C1 uses the track's moves between crossings and returns to the track when the step's exponent
reaches 0; E6 and E7 take up to three landings a search and repeat the release every 4 periods. A
first reading of C1 that held the code between all crossings got stuck between VDROOP and VREF
(34 / 127 / 64, walk 483) and was replaced by the row above.

The loop's speed was the strongest lever that the review measured (R-26): set C1 with every sample
and update on both CLK edges held every settled walk mean within 5.0 mV and recovered within
0.67 us at every phase (model, the review's matrix). It is not adopted (R-27): it doubles the
comparators' dynamic current, costs about twice the whole-IP simulation time, and ties the loop to
the clock's duty cycle. It was not run again here.

## Charge-balance family (E6, E7, B1 to B16)

Counts: limit nominal / pair / alone, walk (of 630), step (of 90), start-up (of 18), second (of 54).

| set | change | limit | walk | step | undershoot (mV) | recovery (us) | start-up worst (us / mV) | second | flops | cause read in the trace |
|---|---|---|---|---|---|---|---|---|---|---|
| B1 | droop landing on the interval's balance +4, drain to 0 at the 5th sample above VREF, refill at 1.5 times the balance, start-up cut from a table of the crossing code | 4 / 14 / 6 | 124 | 6 | 105.6 | not settled | not settled / 49.8 | 2 | 42 | a landing 4 codes high held VOUT above VREF for 5 samples, and the release drained a 108-code load to 0 every 2.4 us |
| B2 | B1, 8-sample grace after a search, hold 3 periods then walk up | 0 / 6 / 0 | 102 | 14 | 105.6 | 4.12 | 6.28 / 62.7 | 0 | 42 | DROOP cleared with VOUT already above VREF, so the 3-period balance landed 8 codes high |
| B3 | B2, the landing stored and returned to exactly | 5 / 20 / 10 | 144 | 28 | 105.6 | not settled | 10.9 / 120.8 | 5 | 42 | a drain landing 5 codes low, and the walk-up made a second drain |
| B4 | B2, every track crossing lands on the run's balance | 4 / 25 / 13 | 151 | 15 | 106.8 | not settled | 4.64 / 62.7 | 0 | 42 | landings at every track crossing cycle a 3-code load over 0 to 6 codes (14 mV p-p) |
| B5 | B2 with E6's droop rules | 0 / 7 / 0 | 167 | 8 | 105.6 | 3.51 | 5.16 / 43.8 | 0 | 42 | the VREF interval's balance after a deep droop at VIN 1.1 V landed 11 codes low (a unit gives up to 50 % more current deep in a droop) |
| B6 | B2, trims of code / 8 + 1 until two short runs | 8 / 35 / 16 | 275 | 28 | 105.6 | not settled | not settled / 84.8 | 4 | 44 | the trim flag never cleared and walked a good landing down through VDROOP |
| B7 | B5, walk 2 codes a period | 2 / 4 / 2 | 162 | 7 | 100.5 | 4.47 | 10.7 / 55.7 | 2 | 42 | the balance at the rise through VREF landed 124 for a 144-code load |
| B8 | B2, walk 2 codes a period, lift 3 | 0 / 2 / 1 | 94 | 25 | 105.6 | not settled | 5.64 / 55.5 | 1 | 42 | the walk reached VREF 8 codes high and the grace expired into a drain |
| B9 | B8, the middle of the walk at the rise through VREF | 0 / 2 / 1 | 100 | 19 | 105.6 | not settled | 4.63 / 55.5 | 1 | 42 | a third raise came while VOUT was already rising |
| B10 | B9, raises after 2 and then every 3 periods, 12-sample grace | 0 / 0 / 0 | 114 | 9 | 105.6 | 2.92 | 4.75 / 55.5 | 1 | 43 | a 250 mV droop of 14 periods landed 26 codes low |
| B11 | B10, the droop's correction grows with the interval | 0 / 1 / 1 | 102 | 7 | 105.6 | 3.90 | 4.91 / 43.8 | 1 | 43 | an uncorrected one-period refill balance landed 10 codes low |
| B12 | B11, the refill landing keeps a quarter | 0 / 0 / 1 | 82 | 5 | 105.6 | 2.31 | 4.91 / 43.8 | 1 | 43 | a release inside the grace waited 12 samples, VOUT +240 mV |
| B13 | B12, raises from the 4th on are +64 | 0 / 0 / 1 | 100 | 5 | 105.6 | 2.31 | 4.91 / 43.8 | 1 | 43 | a +64 raise while VOUT was rising landed 24 codes high |
| **B14** | B12, DROOP clearing above VREF sinks below the landing by half the excess and drains | **0 / 0 / 0** | **66** | **6** | 105.6 | 2.31 | 4.91 / 43.8 | 1 | 43 | kept; its remaining misses below |
| B15 | B14, walk of 2, 4, 8 codes | 0 / 0 / 0 | 77 | 12 | 105.6 | 3.02 | 4.91 / 43.8 | 2 | 43 | the walk reached 57 for a 36-code load |
| B16 | B14, 16-sample grace | 0 / 0 / 0 | 85 | 1 | 105.6 | 3.53 | 4.42 / 43.8 | 1 | 43 | the longer grace delayed a release, walk means up to 38.3 mV |

## Midpoint and halving family (C1, V4, M1, H1 to H31)

Rows marked *subset* were scored on part of the matrix with `--only` (limit nominal of 54, walk at
two phases of 126 levels, step at three phases of 27, start-up of 18; no second steps).

| set | change | limit | walk | step | undershoot (mV) | recovery (us) | start-up fails, worst (us / mV) | second | flops | cause read in the trace |
|---|---|---|---|---|---|---|---|---|---|---|
| M1 (subset) | bracket and bisection, hold between events | 11 | 91 | 5 | 101.9 | not settled | 5, not settled / 73.6 | | 40 | the cut to half left 24 codes for a 4.7-code load |
| H1 (subset) | V4, start-up cut by the climb's excess, lo cleared at a release | 5 | 71 | 6 | 96.5 | 4.48 | 0, 7.87 / 41.7 | | 43 | the track rang after the cut and the 5th-sample halving fired inside the ring |
| H2 (subset) | charge-balance landings, counter-kick, drain to 0 | 18 | 85 | 13 | 98.8 | not settled | 6 | | 41 | an 8-sample drain fired on a landing's +5 mV residual |
| H3 (subset) | jump sized by the samples below VREF before the droop | 2 | 69 | 3 | 139.7 | not settled | 0 | | 43 | the track's run below VREF made the droop look slow: 4-code jumps, 550 mV droop |
| H9 (subset) | land straight into the track | 15 | 54 | 15 | 211.8 | not settled | 4 | | 42 | raises counted from the jump, landing +4 codes, release cycle every 1.1 us |
| H12 | landings fresh for 3 crossings | 2 / 18 / 5 | 190 | 11 | 105.6 | not settled | 1, 10.78 / 63.8 | 16 | 44 | a release inside the fresh window made only 1/8 cuts, VOUT +230 mV |
| H15 | midpoint at every crossing while fresh, drain estimate | 0 / 6 / 0 | 176 | 11 | 100.3 | 3.53 | 0, 7.87 / 33.2 | 9 | 45 | at VIN 1.1 V the drain estimate was 77 for 62.8 codes |
| H17 | H15, a quarter of the excess added back after 2 raises | 0 / 8 / 0 | 172 | 20 | 100.3 | 3.27 | 0, 7.87 / 35.4 | 9 | 45 | a landing 11 codes low, then a false release |
| H18 | H17, release at the 9th sample after a long run below | 0 / 15 / 4 | 223 | 14 | 102.3 | 3.29 | 0 | 3 | 45 | real releases were delayed too |
| H22 | H17, a drain landing never above half the cut code | 1 / 13 / 4 | 139 | 14 | 102.8 | 3.89 | 0 | 7 | 45 | a false release with no drain period landed at half the code |
| H24 | H22, the cap only after a drain of 2 periods | 0 / 11 / 3 | 157 | 14 | 102.3 | 3.38 | 0 | 7 | 45 | 1 mA to 500 uA drains at VIN 1.1 V lost the cap again |
| H26 | H24, midpoint at a crossing after a run of 6 | 0 / 13 / 5 | 144 | 1 | 102.3 | 3.38 | 0 | 7 | 45 | the midpoint moved 4 codes inside a judged window |
| H27 | H26, release mark at the middle of the run | 0 / 15 / 4 | 145 | 1 | 105.9 | 3.35 | 0 | 2 | 45 | no net change |
| H28 | H27, the first crossing after a light start-up cut moves back 3/4 | 0 / 13 / 5 | 139 | 2 | 105.9 | 4.16 | 0 | 2 | 45 | start-up into 50 uA passes at every case |
| H31 | H28 with the counter-kick as its own mode | 0 / 13 / 5 | 139 | 2 | 105.9 | 4.16 | 0, 7.87 / 35.4 | 2 | 44 | the family's best: the track rings 4 to 7 codes at the largest LSB (11 mV p-p), and the -10.6 / +10.6 mV pair closes the droop window |

The other subset trials of this family (H1b, H4 to H8, H10, H11, H13, H14, H16, H19 to H21, H23,
H25, H29, H30) each changed one rule of the row before; none beat H28 on the subset. Two probes that
were not rule sets showed facts every set must respect: the PD track alone has runs of up to 4
samples above VREF at 66 of 378 limit points, so a release at the 4th sample would fire inside an
ordinary limit cycle and every kept set releases at the 5th; and a 2-code climb reaches the VDROOP
crossing 35 to 49 codes above a light load but about 10 below a 1 mA load at VIN 1.1 V, so a fixed
cut or a halving is wrong at one end.

## Refinement of B14 (R1 to R9)

B14 was refined on the bench-made corner table. Each set was also scored with the unit's K scaled
by 0.9 and by 1.1 (walk and start-up only), to see whether its start-up cut holds when the array
moves. Counts as above; walk and start-up at K x 0.9 and x 1.1 last.

| set | change from its parent | limit | walk | step | second | walk, start-up at K x 0.9 / x 1.1 | cause read in the trace |
|---|---|---|---|---|---|---|---|
| B14 | reference, on this table | 0 / 1 / 0 | 88 | 5 | 2 | 130, 0 / 73, 0 | |
| R5 | start-up cut by the climb's excess c0^2 / c (c0 = 76); a run of 4 or more lands on its mean at a crossing; refill lift 1/4 | 0 / 3 / 0 | 90 | 3 | 0 | 92, 0 / 54, 0 | a cut to 8 above a 7.2-code load, then a late landing inside the judged window |
| R8 | c0 = 84; move back at a crossing by half the walk since the last one, at least 3; the first run after a search cut by 1/8 at the 12th sample, released at the 16th | 0 / 0 / 2 | 75 | 0 | 0 | 113, 0 / 50, 0 | after four +32 raises the landing was 103 for a 93-code load; the move-back fell inside the judged window |
| R8m | R8, the crossing period weighted 1/2, the refill on its plain mean | 0 / 4 / 0 | 67 | 0 | 0 | 99, 0 / 37, 0 | at one offset pair a droop cycle (+32, sink, drain, refill) with 83 mV ripple |
| R8mw | R8m, the lift walks 4 codes a period | 0 / 4 / 0 | 55 | 0 | 0 | 103, 0 / 54, 0 | the same cycle at the same point |
| R8mwr | R8mw, a droop during a refill raises 16 | 0 / 1 / 0 | 60 | 0 | 0 | 102, 0 / 54, 0 | a one-period refill interval landed 25 codes off; not kept: with a release followed 0.5 us later by 1 mA (tt, VIN 1.1 V) VOUT fell to 0.59 V |
| **R8mwd** | R8mw, a fall through VDROOP during a drain answered as a droop (refill + 32) | **0 / 2 / 0** | **60** | **0** | **0** | | kept |
| D2 | R8mwd, the move-back beyond 3 codes only in the first run after a search (3 in steady tracking) | 0 / 3 / 0 | 107 | 4 | 1 | | not kept: on transistors R8mwd moved 4 codes in steady tracking at 1 mA (fast_hot, VIN 1.1 V: a search by the project's count), but without the longer move-back the landings settle later: walk 107, recovery up to 4.13 us |

R1 to R4, R6, R7, R7c3, R8w, R8h, R8e, R9, R8s, R8mws, R8r, R8hr and R8mr were scored on parts of the
matrix only (walk on the three tables, or the limit record at two offset pairs); none beat the row it
came from on those parts. A climb of 3 codes a period (R7c3) failed a start-up at K x 1.1 with
57 mV of overshoot.

The release-then-step case is a test of the model (tests/test_ctrl_model.py): 500 to 50 uA and,
0.5 us later, 50 uA to 1 mA, at tt and VIN 1.1 V. B14 passed it; R8mwr and R8mw held VOUT only
above 0.59 and 0.63 V, because a drain sits at code 0 when the load returns and its refill then
answers DROOP only after two periods. R8mwd treats a fall through VDROOP during a drain as a droop.

## The set kept on the model (R8mwd)

R8mwd. On the bench-made corner table (model/fits.csv): limit 0 / 2 / 0, walk 60 of 630 (0, 19,
0, 20, 4, 0 and 17 by level), step 0 of 90 (undershoot at most 103 mV, recovery at most 1.50 us),
start-up 0 of 18 (at most 5.03 us and 42.5 mV), second step 0 of 54, 43 flops and 3 clock gates.
The operand zeroing and clock gates that hold its power down (flow_b14_power.md) change nothing
that it does: with them R8mw scored exactly as without them.

What it still misses: one-period refill intervals give landings about 25 codes off; a landing that
finishes late puts its move-back of more than 3 codes inside a level's judged window; and at two
offset-pair points at VIN 1.3 V a droop cycle (+32, sink, drain, refill) stays, the R8m cycle.

## The transistor round (T1 to T10)

**Seen.** The sign-off run of R8mwd (the CI run of commit 0ef6fe8, extracted array_core) met
regulation, regulation_mismatch and recovery at every corner, VIN and sample, but missed the
loadreg rows in three places:
- tt, VIN 1.1 V, the start-up level (50 uA): 33.3 mV p-p, 1 search, mean +9.6 mV. The climb
  passed VDROOP at code 76 while VOUT was still 18 mV below VREF, so the start-up took the lift:
  the cut c - 7056 / c is 0 there (the load is 7 codes), the lift held code 3 for three periods
  (VOUT sagged to 0.872 V), walked 4 codes a period to 27 before VOUT reached VREF, moved back to
  the middle (15), and the track then walked down one code a period while VOUT rose to 0.931 V.
  The loop model had passed this level at every phase: its VOUT is 2 mV higher at the sample where
  the climb crosses VDROOP, so it took the drain path (both thresholds in one period). Run as
  `signoff sim signoff/elbow_rail.toml loadreg --corner tt --at vdd=1.1`, the five mismatch
  samples gave the same miss in four (8.0 to 33.3 mV p-p).
- fast_hot, VIN 1.1 V, the 1 mA level: 3 searches. At the finest LSB a one-code walk takes 5 to 7
  periods between VREF crossings, and the move back by half the walk is then 4 codes, a search by
  the project's count (more than the track's 3).
- slow_cold, VIN 1.3 V, the start-up level: 10.11 mV p-p (below).

**The light record.** To see the first miss on the model, `model/run.py light` starts into 50 uA
with the VREF comparator's offset at -4, 0 and +4 mV and VDROOP's at -4 to +4 mV in 2 mV steps,
and judges 4.5 to 6 us as the loadreg bench judges its first level (135 start-ups). R8mwd fails
it at 6 points, all at tt VIN 1.1 V with VDROOP's offset at -2 or -4 mV, with 28 to 39 mV p-p:
the transistor miss.

**Sets.** Each from R8mwd unless its parent is named; the score table as above (model/fits.csv),
with the light record's failures last. T5, T7 and R8mwd were also run on transistors
(`signoff sim signoff/elbow_rail.toml loadreg`, extracted array_core): the worst loadreg level at
each corner and VIN, nominal (mismatch where named).

| set | change | limit | walk | step | start-up | second | light | transistors | kept |
|---|---|---|---|---|---|---|---|---|---|
| R8mwd | reference | 0 / 2 / 0 | 60 | 0 | 0 | 0 | 6 | tt 1.1: 33.3 mV, 1 search; fast_hot 1.1: 3 searches; slow_cold 1.3: 10.11 mV | no |
| T1 | the climb holds its code from VDROOP until VREF, then cuts and drains | 0 / 2 / 0 | 96 | 0 | 3 (59.8 mV) | 0 | | | no: one more period at the climb's code overshoots 60 mV |
| T10 | a climb stopped between the thresholds refills (REFILL) | | | | | | 56 | | no: the refill's interval was the climb's; the judged mean up to 125 mV high |
| T2 | a start-up lift walks at once (no hold) | 0 / 2 / 0 | 62 | 0 | 0 | 0 | 6 | | no: the lift still lands mid-walk, 15 codes for 7; a 7-code move back after the long walk down |
| T3 | T2, a lift lands a quarter of the way up its walk | 0 / 2 / 0 | 67 | 0 | 0 | 0 | 2 | | no: walk |
| T4 | T2, a crossing moves back 3 unless the walk took 8 periods or more | 0 / 2 / 0 | 52 | 0 | 0 | 0 | 11 | | no: light |
| **T5** | T3 and T4 | **0 / 2 / 0** | **45** | **0** | **0** | **0** | **7** | tt 1.1: 4.8 mV, 0 searches; fast_hot 1.1: 12.2 mV, 2 searches at 1 mA; slow_cold 1.3: 10.1 mV; mismatch: searches in 6 of 10 samples (up to 2), 13.9 mV worst | **yes** |
| T6 | T5, the longer move back only after 12 periods | 0 / 2 / 0 | 43 | 2 (4.13 us) | 0 | 1 | 19 | | no: recovery |
| T7 | T5, the quarter landing for a start-up lift only (mid-walk after a droop) | 0 / 2 / 0 | 52 | 0 | 0 | 0 | 7 | fast_hot 1.1: 17.4 mV and 2 searches at 100 uA, 2 at 1 mA and at 50 uA; tt 1.1: 1 search at 500 uA | no: worse on transistors |
| T8 | T7, a move back of 2 below code 6 | 0 / 7 / 0 | 68 | 0 | 0 | 0 | | | no: 12.5 mV p-p at 100 uA, slow_cold VIN 1.3 V |
| T9 | T7, a refill walks 1 code a period | 0 / 2 / 0 | 47 | 1 (2.62 us) | 0 | 0 | | | no: recovery |

**Cause of what T5 leaves.**
- fast_hot, VIN 1.1 V, 1 mA (12.2 mV p-p, 2 searches in the level's last 1.5 us). With 200 mV of
  headroom the units are deep in triode, so a code gives 12 % more current at 0.87 V than at
  0.9 V (the fit of model/fits.csv). After the 50 uA to 1 mA step the droop raises end at code 171, the lift walks from 141 to
  169 and lands a quarter up, at 148, about 12 codes below the load at VREF; the track then walks
  one code a period for 11 periods, VOUT sags to 0.891 V, and the crossing after that walk moves
  back by about 7, a search. T7 (mid-walk landing after a droop) lands nearer there, but its
  limit cycle at 100 uA then ran five samples above VREF and released (17.4 mV p-p).
- slow_cold, VIN 1.3 V, the start-up level (10.1 mV p-p; the same in R8mwd, T5 and T7). The unit
  carries 17.3 uA there and the load is 3 codes. The 4-code climb crosses VDROOP and VREF in one
  period and overshoots to 0.975 V; the drain at code 0 takes 1.4 us with 50 uA, the refill walks
  from 2 to 8 and its last period ends at 4.5 us, the start of the judged window, at 0.908 V. The
  later 50 uA level at the same corner gives 6.6 mV. A slower climb (R7c3) missed a start-up at K x
  1.1, and a smaller move back (T8) rings more.
- The mismatch samples: single searches at 50 uA (VIN 1.1 V) and at 100 uA (VIN 1.3 V) where a
  release or a late landing falls inside a judged window.

The four loadreg rows stay in signoff/pending with these figures.

## The set kept (T5)

T5 was kept from this round; set W12 (doc/failures/ctrl_step_landing_high.md) replaced it, with
T5's rules and four more for the landings after a droop. On model/fits.csv of that round (nine cases):
limit 0 / 2 / 0, walk 45 of 630 (0, 6, 11, 4, 7, 1 and 16 by level), step 0 of 90 (undershoot at
most 103 mV, recovery at most 1.75 us), start-up 0 of 18 (at most 5.03 us and 42.5 mV), second step
0 of 54, light 7 of 135, 43 flops and 3 clock gates. Its sign-off figures were run S8's.
