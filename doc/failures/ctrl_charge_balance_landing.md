# Controller: searches that land at the mean code between two VREF crossings (round 6, not kept)

Design review, R-1. Follows doc/failures/ctrl_rounds_1_to_4.md and ctrl_bracket_first_cut.md.
Status: **not kept**; rtl/elbow_rail_ctrl.sv is unchanged by this round.

**Runs.** Loop model only: the `limit` record at nominal offsets (nine cases: each corner at VIN 1.1
and 1.3 V, tt at 1.2 V, the ff / -40 C crossing at both VIN; loads 50 uA to 1 mA; 54 points) and the
`loadreg` record at ten clock phases (90 runs), run as `model/run.py` runs them (its case, measure
and search definitions) on scratch copies of the RTL with the rule added and the parameters named
below; the copies are not committed (this note is their record). The step, start-up and
second-step records were not run on any variant. "Bad levels" counts the loadreg levels (6 levels x
10 phases per case) with a search or over 10 mV p-p in their last half.

**The rule.** While VOUT leaves VREF and comes back to it, the capacitor's charge returns to where
it was, so the load's current is the mean array current over the interval between two crossings
of VREF. In codes: the load's code is the mean code over that interval (the period of each crossing
at half weight, since VOUT crossed somewhere inside it). A 15-bit sum and a 7-bit count of the codes
since the last VREF crossing, and a divider, give that mean at each crossing; a search ends at a
VREF crossing by setting the code to it, then TRACK. Variants: a one-period counter-pulse before
the landing, L + (L - c_last) / 2^CP, to cancel the part of a period VOUT ran past VREF at the last
code; the release search started after NREL periods above VREF in a row (the bracket's NR rule
removed); the landing allowed only on intervals that begin inside the search; the track's move
growing to 2 and 3 after ACC periods of one decision; the landing kept beside the bracket rules and
allowed only while hi - lo <= WL.

| variant (parameters) | limit: points with a search or > 10 mV p-p (of 54); worst ripple | loadreg: worst level (mV) per case, slow_cold 1.1 / 1.3, tt 1.1 / 1.2 / 1.3, fast_hot 1.1 / 1.3, crossing 1.1 / 1.3 | bad levels per case (of 60) |
|---|---|---|---|
| committed RTL (bracket search) | 9; 150.6 mV | 10.6 / 72.3, 12.3 / 43.3 / 11.7, 12.3 / 10.0, 12.2 / 56.1 | 41 to 60 |
| no search end but the track's (END_W 255, release rules off) | 10; 245.9 mV | 123 to 329 at every case | 42 to 60 |
| landing, counter-pulse CP 1, NREL 4, NMIN 3 | **1**; 14.1 mV | 32.5 / 62.7, 24.0 / 47.6 / 65.8, 30.1 / 71.3, 26.0 / 20.7 | 36 to 48 |
| the same, NREL 3 | 30; 76.2 mV | 18.6 to 88.0 | 38 to 58 |
| the same, no counter-pulse | 6; 35.6 mV | 13.5 to 71.3 | 32 to 50 |
| landing only on intervals that begin inside the search (CP 1, NREL 4) | 9; 150.6 mV | 13.0 to 58.7 | 42 to 56 |
| landing with the track's move growing (ACC 3) | 4; 45.6 mV | 22.2 to 65.3 | 38 to 53 |
| bracket rules kept, landing while hi - lo <= 32 | 6; 150.6 mV | 11.1 / 42.1, 8.9 / 16.6 / 27.8, 15.3 / 27.6, 10.6 / 56.1 | 34 to 56 |

**What the runs show.**
- The landing ends searches at a constant load: with CP 1 and NREL 4, one limit point of 54 still
  searches (against nine for the committed RTL).
- It lands wrong after a large excursion, and the regulation row's levels get worse (fast_hot
  1.3 V: 71.3 mV against 10.0; tt 1.3 V: 65.8 against 11.7). Cause, read from the loadreg trace at
  tt 1.2 V, phase 0: after the 1 mA to 500 uA release VOUT rose to 1.015 V before the release search
  cut the code, and the landing set the code to 58 for a load whose code is 46.5. A unit's current
  is not a fixed step: at VOUT 1.0 V its VDS is 0.2 V instead of 0.3 V, and the model's fit at tt
  1.2 V (K 61.5 uA/V^2, Vov 0.732 V) gives 7.8 uA a unit against 10.7 uA at 0.9 V, 28 % less. The
  mean code over an interval spent far above VREF overstates the load by that much (far below
  VREF, after a droop, it understates it). The track then has a 10-code error to walk off at one
  code a period, and the swing that makes starts the next search.
- The bias is the array's output conductance, and it is largest where the headroom is least: from
  the same fits, a unit's current changes by about 0.5 % per mV of VOUT at tt 1.1 V (VDS 0.2 V),
  0.25 % at 1.2 V and 0.17 % at 1.3 V. At 1 mA and tt 1.1 V (code about 144) a mean excursion of
  10 mV over the interval moves the mean code by about 7 codes: in the loadreg trace at that case
  (phase 0) the 250 uA to 1 mA droop search, with VOUT 20 to 80 mV low for eight periods, landed
  at 129. Landing only after searches that neither raised in HOLD nor moved on persistence (the
  small excursions) was also run: almost every search does one or the other, so it ran as the
  committed RTL (limit 9 of 54; the same loadreg levels). The track's move growing to 2 and 3 after
  two periods of one decision (to walk a landing error off sooner) gave limit 19 of 54 and worst
  levels 26 to 77 mV.
- The track forgives a landing error of about 4 codes only: an error of E codes walked off at one
  code a period moves VOUT by about E^2 / 2 periods' worth of one LSB's current, 1.07 mV a code-period
  at tt 1.2 V (the second row: 123 to 329 mV when every search hands over at the bracket's middle).
- NREL 3 makes 30 of 54 limit points search: the track's own runs above VREF last up to 3
  periods in steady state, so a release can be recognised only on the 4th sample above VREF.

**Analysis: the 100 uA level after 500 uA cannot be quiet in its last half.** In the load walk the
500 to 100 uA release leaves a code that carries 400 uA more than the load. VOUT rises 40 mV a
period (400 uA x 100 ns / 1 nF) until the code is cut, and the cut can come no sooner than the 4th
sample above VREF (above): 3 to 4 periods after the step, 120 to 160 mV. With every unit off, only
the load drains the excess: 100 uA, 10 mV a period, 12 to 16 periods. VOUT is back at VREF 1.5 to
2.0 us after the step, while the level's last half begins 1.25 us after it: the drain alone puts 25
to 75 mV of VOUT's fall inside the last half, whatever the search does. The project row
loadreg_ripple (10 mV p-p in the last half of every level) is therefore out of reach at that level
with two comparators and a pull-up array (no over-voltage threshold and no discharge path among the
specification's four blocks). The 1 mA to 500 uA release drains at 500 uA (50 mV a period) and the
other levels are load increases, so those are not bound by it. The regulation row's mean (20 mV)
is bound by the same drain only when the cut comes late: the mean of the linear fall over the part
of the last half it covers is about 2.5 mV for a cut 3 periods after the step, 10 mV at 3.5 and
22 mV at 4, so the release search must cut within about 3.5 periods there.

**Fix:** none kept. The committed bracket search stays; R-1 stays open with its best figures in
signoff/pending. A next round would keep the landing for small excursions (the limit record's
gain) and correct the mean for the unit's VDS, or end a large excursion's search by the bracket.
