# elbow-rail controller

The one piece of logic of elbow-rail: `rtl/elbow_rail_ctrl.sv` (sg13g2_stdcell, supplied from VIN),
its real-number SystemVerilog loop model (`model/`), and its ngspice form through d_cosim
(`rtl/elbow_rail_cosim.v`, `spice/ctrl_cosim.spice`). This page gives the rules as they are
(Architecture, "Blocks", controller; Design review, R-1, R-5, R-9, R-10), their figures on the loop
model and what is still open. Every figure says whether it comes from the model or the schematic
and names the command and commit or folder that made it. The four earlier rounds of the search
(rules without a bracket) and why each was replaced: doc/failures/ctrl_rounds_1_to_4.md.

Status: first cut of the bracket search. On the model it meets the step's undershoot limit
(200 mV) at every case, start-up within 10 us at 17 of 18 points, and the load walk's 20 mV at every
corner at VIN 1.1 V and at tt and fast_hot 1.3 V; the release and the timing of the landing no
longer lose the load (R-9's cases are found again). It does **not** meet "no search in steady
state": searches go on in the load walk's levels, at 9 of 54 nominal points of the limit record
and at most offset points, with ripple over 10 mV; slow_cold 1.3 V, tt 1.2 V and the 1.3 V
crossing miss the load walk's 20 mV (tables below, "Open items").

## Ports and timing

`elbow_rail_ctrl(input clk_cap, clk_upd, rst_n, en, up, droop, output [7:0] d, output cmp_en)`

| signal | role |
|---|---|
| clk_cap | CLKD: CLK delayed past the slowest comparator decision (4 to 10 ns). UP and DROOP are captured here (one flop each), and EN is synchronised here (two flops). |
| clk_upd | CLKU: CLKD + at least 4 ns (at most 16 ns after CLK). The code and all state update here. |
| rst_n | Asserted at once (asynchronous clear of every flop: code 0). Released through two flops on clk_upd. The clk_cap flops release on the same signal, which changes about 90 ns from any clk_cap edge. |
| en | Two flops on clk_cap (it keeps running while EN is low). Low: code 0 and cmp_en low. One more clk_cap period before the code moves, so the first decision used is one taken after cmp_en rose. |
| cmp_en | The synchronised enable, retimed on clk_cap's falling edge (CLK is low then). It gates the comparators' StrongARM clock; it changes only while CLK is low, so AND(CLK, cmp_en) makes no runt pulse. CLKD and CLKU are not gated, so the next enable is seen. |
| d[7:0] | The code. Bit i turns on 2^i units. It saturates at 0 and 255 and never wraps. |

**Timing (R-10).** The state (code, lo, hi, mode, a 4-bit count, the start-up flag, the code of the
period before, and the decisions of the period before) is registered on CLKU. Everything the next
state needs that does not depend on this period's decisions is computed from these registers in
the ~96 ns from one CLKU to the next CLKD: the track's moves (code +-1, +-3), the jump and the raise,
the two half-way moves, the middle of the bracket, the compares of the code against lo and hi.
From them the next state is formed four times, once for each (up, droop) pair, as selections only;
the captured decisions then drive a 4:1 select, and the synchronised EN its clear, in the CLKU -
CLKD window (at least 4 ns).

## State diagram

```
                  DROOP (any mode but HOLD: the droop search; at enable, from code 0)
        +--------------------------------------------------------------+
        v                                                              |
   +---------+  DROOP clears: hi = code, code = (lo + code) / 2   +---------+
   |  HOLD   |----------------------------------------------------->|   SAR   |
   | (jump,  |<-----------------------------------------------------| bracket |
   |  wait)  |  DROOP: code = min(code + 64, hi)                     | [lo,hi] |
   +---------+                                                       +---------+
        ^  DROOP: lo = min(c0, c1), hi = 255,                         |    ^
        |  code += 64                                                 |    | VOUT above VREF with
        |                                   hi - lo <= END_W, or       |    | code < lo (NR periods)
        |                                   below VREF at hi           |    | or NRUN periods:
        |                +---------+  <------------------------------+    | lo = 0, hi = code,
        +----------------|  TRACK  |-------------------------------------+  code = code / 2
                         |   PD    |
                         +---------+
```

## Equations

Per CLKU period, with u = +1 when UP (VOUT below VREF) and -1 otherwise, dr = DROOP, u' and dr' the
decisions of the period before, c1 the code now and c0 the code before the last update.

**Crossings and their credit.** A decision that differs from the one before is a crossing of that
threshold between two samples. The code lands 8 to 14 ns after the sampling edge, behind the
comparators' 4.95 ns input filter, so in the 100 ns between two samples VOUT moved under c0 for up
to ~17 ns and under c1 for the rest; the crossing is credited to the codes that could have caused it:

- VOUT rose through VREF (u' = +1, u = -1) or VDROOP (dr' = 1, dr = 0): the load is below
  max(c0, c1) (an upper bound);
- VOUT fell through VREF (u' = -1, u = +1) or VDROOP (dr' = 0, dr = 1): the load is above
  min(c0, c1) (a lower bound).

**TRACK (PD).** code += u + kp (u - u'), kp = 1: one LSB while the decisions agree, three at a
reversal. The track's crossings replace the bounds (hi = max(c0, c1) on a rise, lo = min(c0, c1)
on a fall; a bound on the wrong side of the new one is dropped to 0 or 255), so in steady state the
bracket follows the load a few codes wide.
- DROOP: the droop search (below).
- VOUT above VREF (u = -1) with the code below lo for NR = 2 periods, or NRUN = 4 periods above VREF
  in a row: the release search, which opens [0, c1] (the entry code is its upper bound), goes to
  c1 / 2 and continues in SAR.

**Droop search (HOLD).** From TRACK it opens [min(c0, c1), 255] (the entry code is its lower
bound; at enable, [0, 255] from code 0: start-up is the same search) and jumps by 2^S0_LOG2 = 64.
While DROOP stays set the code holds; every W_DROOP = 2 held periods (W_HOLD = 16 at start-up:
the 1 nF's normal charge to 0.87 V with 64 units takes 9 to 15 periods) it is raised by
2^R_LOG2 = 32, inside the bracket (min(code + 32, hi); at hi, hi is dropped to 255: "DROOP still set
W periods at hi"). DROOP clearing is a rise through VDROOP at the held code: hi = code, and the
code lands at the middle, (lo + code) / 2; SAR.

**SAR (inside the bracket).** Crossings only narrow the bracket: a rise gives hi = min(hi,
max(c0, c1)), a fall lo = max(lo, min(c0, c1)). A crossing that contradicts a bound (a rise at or
below lo, a fall at or above hi) means the load moved: the other bound is dropped (lo = 0 or
hi = 255; R-9). The move, in this order:
1. DROOP: back to HOLD with code = min(code + 64, hi) (at hi the code holds; W_DROOP periods
   later hi is dropped and the code raised);
2. hi - lo <= END_W = 8: TRACK at (lo + hi) / 2;
3. rise through VREF: half way down, code = (lo + code) / 2;
4. fall through VREF: half way up, code = min((code + hi + 1) / 2, 2 code + 2) (a light load drains
   an overshoot only at I_load / 1 nF, so upward moves out of the window are on a log scale);
5. rise through VDROOP: the code holds (it is above the load and VOUT is still below VREF);
6. the same decision NP = 2 periods with no crossing: above VREF, code = lo (a code that let VOUT
   fall), and at lo, lo = 0 and code = code / 2 ("VOUT still above VREF N periods at lo");
   below VREF, code = min((code + hi + 1) / 2, 2 code + 2), and at hi, TRACK.
No move of a search leaves its bracket; the landing and the release end inside it.

**Saturation.** Every sum is formed on 10 bits and clamped to 0..255. EN low: code 0, TRACK,
bracket [0, 255], start-up flag set.

**Parameters.** W_HOLD 16, W_DROOP 2, S0_LOG2 6, R_LOG2 5, NP 2, NR 2, NRUN 4, END_W 8; no
option switches (R-5). tests/test_ctrl_params.py checks that each is read in the RTL and that the
model passes exactly these.

## What counts as a search in a code trace

In a code trace sampled at each rising CLK edge, a **search** is a period whose code moves by
more than 3 (the track's largest move, 1 + 2 kp with kp = 1). The track of these rules never moves
by more than 3 (+-1 while the decisions agree, +-3 at a reversal, saturating at 0 and 255), so the
bound of benches/ipmeas.py's searches_in (kick = 3) stands unchanged. A search move of 3 or less
(the last moves of a SAR in a narrow bracket) is not counted; such a move is no larger than the
track's. The model's records count searches the same way (model/measure.py searches_in, on the
code at each rising edge); they also count mode entries out of TRACK (search_entries).

![step](plots/ctrl_step.png)

![limit cycle](plots/ctrl_limit.png)

(doc/plots/ctrl_step.png and ctrl_limit.png: `ELBOW_RAIL_MODEL_OUT=<folder> python3 model/plot.py` on
the model run of the records below; **model**.)

## Records (model)

All tables in this section are **model** figures: `python3 model/run.py limit step startup loadreg
second bench --cross --phases 10 --jobs 1 --out <folder>` on the RTL of commit 81d6d9e (run on the
same RTL before its header comment was last reworded; its logic is that commit's), 729 runs, 22
minutes on one core. "**miss**" marks a figure over its limit; no case is left out. Limits: ripple
10 mV p-p and no search in steady state (Architecture, Budgets; R-1), the load walk's worst level
20 mV (the regulation row), undershoot 200 mV (stretch 120), recovery 2 us, start-up 10 us.

#### Limit record: steady state 10 to 20 us, nominal offsets: ripple p-p (mV) / searches (periods with |move| > 3)

| case | LSB (uA) | 50u | 100u | 250u | 500u | 750u | 1m |
|---|---|---|---|---|---|---|---|
| slow_cold 1.1 V | 7.96 | 4.2 / 0 | 4.3 / 0 | 29.8 / 15 **miss** | 2.6 / 0 | 2.7 / 0 | 1.2 / 0 |
| slow_cold 1.3 V | 17.37 | 6.8 / 0 | 9.5 / 0 | 143.1 / 35 **miss** | 5.8 / 0 | 5.8 / 0 | 8.6 / 0 |
| tt 1.1 V | 6.95 | 15.6 / 11 **miss** | 3.4 / 0 | 2.1 / 0 | 2.1 / 0 | 2.1 / 0 | 2.1 / 0 |
| tt 1.2 V | 10.74 | 5.5 / 0 | 5.7 / 0 | 5.6 / 0 | 1.6 / 0 | 3.9 / 0 | 3.8 / 0 |
| tt 1.3 V | 14.83 | 7.6 / 0 | 33.3 / 19 **miss** | 5.7 / 0 | 7.7 / 0 | 2.2 / 0 | 2.2 / 0 |
| fast_hot 1.1 V | 6.31 | 16.5 / 8 **miss** | 2.1 / 0 | 3.1 / 0 | 36.6 / 28 **miss** | 2.0 / 0 | 1.0 / 0 |
| fast_hot 1.3 V | 13.23 | 7.1 / 0 | 37.0 / 11 **miss** | 96.8 / 43 **miss** | 4.4 / 0 | 4.9 / 0 | 2.0 / 0 |
| ff -40 C 1.1 V | 8.86 | 4.6 / 0 | 4.7 / 0 | 3.0 / 0 | 1.3 / 0 | 1.3 / 0 | 2.9 / 0 |
| ff -40 C 1.3 V | 18.47 | 9.8 / 0 | 9.8 / 0 | 150.6 / 33 **miss** | 6.9 / 0 | 9.2 / 0 | 6.5 / 0 |

#### Limit record, offsets (VREF comparator / VDROOP comparator, mV): worst ripple p-p (mV) and searches over the six loads

| case | -15 / 15 | 15 / -15 | -15 / -15 | 15 / 15 |
|---|---|---|---|---|
| slow_cold 1.1 V | 76.6 at 50u / 306 **miss** | 43.5 at 100u / 44 **miss** | 4.6 at 100u / 0 | 23.2 at 100u / 31 **miss** |
| slow_cold 1.3 V | 178.7 at 50u / 265 **miss** | 9.2 at 250u / 0 | 148.0 at 250u / 33 **miss** | 143.4 at 250u / 35 **miss** |
| tt 1.1 V | 66.1 at 50u / 323 **miss** | 48.6 at 100u / 39 **miss** | 22.7 at 100u / 7 **miss** | 17.1 at 50u / 31 **miss** |
| tt 1.2 V | 110.5 at 50u / 281 **miss** | 37.2 at 100u / 14 **miss** | 5.9 at 50u / 0 | 13.2 at 50u / 6 **miss** |
| tt 1.3 V | 153.7 at 50u / 266 **miss** | 10.8 at 100u / 0 **miss** | 133.3 at 250u / 90 **miss** | 121.9 at 250u / 39 **miss** |
| fast_hot 1.1 V | 60.5 at 50u / 326 **miss** | 45.5 at 100u / 31 **miss** | 12.2 at 50u / 5 **miss** | 26.5 at 250u / 36 **miss** |
| fast_hot 1.3 V | 138.2 at 50u / 276 **miss** | 38.8 at 100u / 6 **miss** | 105.6 at 250u / 112 **miss** | 43.7 at 100u / 13 **miss** |
| ff -40 C 1.1 V | 87.0 at 50u / 293 **miss** | 33.2 at 100u / 5 **miss** | 29.6 at 250u / 13 **miss** | 3.3 at 50u / 0 |
| ff -40 C 1.3 V | 182.9 at 50u / 270 **miss** | 72.9 at 750u / 21 **miss** | 146.3 at 250u / 111 **miss** | 143.1 at 250u / 33 **miss** |

#### Load walk (loadreg profile), ten clock phases: mean error of each level's last half, worst phase (mV); searches and ripple there, worst phase

| case | 50u | 250u | 1m | 500u | 100u | 50u | worst level (limit 20) | searches, last half (worst level) | ripple p-p, last half (worst level, mV) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold 1.1 V | -4.6 | -7.0 | -5.3 | -8.5 | -10.6 | -5.7 | 10.6 | 8 **miss** | 93 **miss** |
| slow_cold 1.3 V | +0.7 | +42.1 | -27.1 | -17.2 | +72.3 | -3.0 | 72.3 **miss** | 8 **miss** | 147 **miss** |
| tt 1.1 V | -4.6 | -12.3 | -6.1 | -9.0 | -8.4 | +5.2 | 12.3 | 8 **miss** | 76 **miss** |
| tt 1.2 V | -0.9 | -14.6 | +2.8 | -10.7 | +43.3 | -3.3 | 43.3 **miss** | 8 **miss** | 126 **miss** |
| tt 1.3 V | +7.2 | -2.1 | -11.7 | -6.4 | -10.1 | +6.5 | 11.7 | 8 **miss** | 104 **miss** |
| fast_hot 1.1 V | -3.6 | +0.7 | -4.6 | -12.3 | -5.8 | -3.5 | 12.3 | 8 **miss** | 92 **miss** |
| fast_hot 1.3 V | -1.8 | -10.0 | -9.2 | -3.3 | +6.4 | +5.2 | 10.0 | 8 **miss** | 85 **miss** |
| ff -40 C 1.1 V | -3.2 | -6.3 | -4.5 | -12.2 | -7.7 | -3.6 | 12.2 | 8 **miss** | 80 **miss** |
| ff -40 C 1.3 V | +1.3 | +56.1 | -13.4 | -8.7 | +43.3 | +1.5 | 56.1 **miss** | 8 **miss** | 162 **miss** |

#### Step 50 -> 500 uA (10 ns edge) at ten phases, then the release 500 -> 50 uA

| case | undershoot worst / best (mV; limit 200, stretch 120) | recovery worst (us; limit 2) | phases over 2 us | release overshoot worst (mV) | release recovery worst (us) |
|---|---|---|---|---|---|
| slow_cold 1.1 V | 79 / 41 | 1.04 | 0 of 10 | 118 | 5.09 |
| slow_cold 1.3 V | 79 / 59 | 1.63 | 0 of 10 | 163 | 3.19 |
| tt 1.1 V | 156 / 122 (over the stretch) | 2.50 **miss** | 4 of 10 | 120 | 3.84 |
| tt 1.2 V | 75 / 38 | 2.55 **miss** | 1 of 10 | 130 | 2.57 |
| tt 1.3 V | 77 / 43 | 2.06 **miss** | 2 of 10 | 137 | 3.88 |
| fast_hot 1.1 V | 151 / 123 (over the stretch) | 1.94 | 0 of 10 | 123 | 3.89 |
| fast_hot 1.3 V | 71 / 40 | 2.85 **miss** | 2 of 10 | 164 | 3.71 |
| ff -40 C 1.1 V | 75 / 38 | 0.77 | 0 of 10 | 109 | 2.22 |
| ff -40 C 1.3 V | 77 / 63 | 3.53 **miss** | 3 of 10 | 136 | 2.68 |

#### Start-up from reset (EN at 1 us): time to within 20 mV for good (us; limit 10) / overshoot (mV)

| case | 0.5 mA | 1 mA |
|---|---|---|
| slow_cold 1.1 V | 3.70 / 14 | 4.34 / 5 |
| slow_cold 1.3 V | 1.99 / 37 | 2.75 / 20 |
| tt 1.1 V | 2.69 / 8 | 6.02 / 1 |
| tt 1.2 V | 2.68 / 13 | 4.78 / 14 |
| tt 1.3 V | 1.77 / 17 | 2.22 / 18 |
| fast_hot 1.1 V | 10.73 / 4 **miss** | 6.22 / 1 |
| fast_hot 1.3 V | 1.47 / 9 | 2.82 / 5 |
| ff -40 C 1.1 V | 1.87 / 13 | 3.96 / 2 |
| ff -40 C 1.3 V | 1.60 / 5 | 2.26 / 11 |

#### A second step inside a search (R-9): up 50 -> 500 uA then 1 mA, down 1 mA -> 500 uA then 50 uA, the second 200 / 300 / 500 ns after the first

| case | up: recovery after the second step, worst (us) | up: VOUT min (mV) | up: final error (mV) | down: recovery worst (us) | down: VOUT max (mV) | down: final error (mV) | searches in the last 2 us (worst) |
|---|---|---|---|---|---|---|---|
| slow_cold 1.1 V | 1.32 | 760 | -0.1 | 2.08 | 1017 | -3.2 | 5 **miss** |
| slow_cold 1.3 V | 2.06 | 781 | -0.6 | 4.44 | 1151 | +0.6 | 0 |
| tt 1.1 V | 1.71 | 622 | +0.2 | 4.08 | 1045 | -4.1 | 8 **miss** |
| tt 1.2 V | 2.34 | 798 | -0.2 | 3.85 | 1112 | -1.4 | 2 **miss** |
| tt 1.3 V | 3.27 | 829 | +0.7 | 3.59 | 1104 | +0.1 | 0 |
| fast_hot 1.1 V | 1.82 | 609 | +0.2 | 3.93 | 1044 | -3.1 | 7 **miss** |
| fast_hot 1.3 V | 1.16 | 816 | -0.7 | 3.55 | 1100 | -1.2 | 2 **miss** |
| ff -40 C 1.1 V | 1.02 | 779 | +0.1 | 3.04 | 1062 | -3.5 | 6 **miss** |
| ff -40 C 1.3 V | not settled **miss** | 784 | -16.7 | 3.58 | 1102 | -0.5 | 13 **miss** |

Reading the tables:
- **Limit record, nominal offsets.** At 0.5 mA, the ripple row's case at each corner's own supply:
  2.6 mV (slow_cold 1.1 V), 1.6 mV (tt 1.2 V), 4.4 mV (fast_hot 1.3 V), no search. Searches go on
  at 9 of 54 (case, load) points: at 250 uA at VIN 1.3 V at slow_cold, fast_hot and the crossing
  (97 to 151 mV p-p) and at slow_cold 1.1 V (30 mV), at 50 uA at tt and fast_hot 1.1 V (16 to 17 mV), at
  100 uA at tt and fast_hot 1.3 V (33 to 37 mV), at 500 uA at fast_hot 1.1 V (37 mV).
- **Offsets.** -15 / +15 mV puts both comparators' thresholds at 885 mV: the droop window is gone
  and every fall of VOUT below VREF is a droop; it misses at every case (60 to 183 mV). That pair is
  4.2 sigma of the two offsets' difference; the droop window's budget (Architecture, Budgets)
  holds 3 sigma of the difference, 21 mV. The other three pairs keep a window of 30 mV (or 60 mV)
  and still miss at most cases: the bracket search does not end while VOUT hovers near VREF.
- **Load walk.** The worst level is within 20 mV at six of nine cases (10.0 to 12.3 mV: every
  corner at VIN 1.1 V, tt and fast_hot at 1.3 V); it misses at slow_cold 1.3 V (72.3 mV, the 100 uA
  level after 500 uA), tt 1.2 V (43.3 mV, the same level) and the 1.3 V crossing (56.1 mV, the
  250 uA level). Every level's last half still holds searches (up to 8) and 76 to 162 mV of ripple
  at its worst level: the level means are met by a search that keeps moving, not by a steady state.
- **Step.** Undershoot 71 to 79 mV at seven cases, 151 and 156 mV at fast_hot and tt 1.1 V (within
  200, over the 120 stretch: the 50 uA level before the step is still searching and its bracket's
  hi clamps the first jump). Recovery within 2 us at all ten phases at four cases; up to 3.53 us at
  the others (1 to 4 phases of ten).
- **Start-up.** Within 10 us at 17 of 18 points; fast_hot 1.1 V at 0.5 mA takes 10.73 us (not a
  row case: the row is at fast_hot's own 1.3 V, 1.47 us). Slow_cold 1.1 V into 1 mA (R-8): 4.34 us.
- **Second step inside a search (R-9).** No case is lost: in every case and direction the load is
  found again (final mean within 4.1 mV of VREF), VOUT's minimum is 609 to 829 mV (R-9's case
  settled at 0.17 V) and its maximum 1.02 to 1.15 V (R-9's mirror settled at 1.13 V), except the
  1.3 V crossing upward, still searching at the end (final mean -16.7 mV, not settled).

## Flow (stock OpenROAD, ihp-sg13g2)

`NUM_CORES=2 FLOW_WORK=<folder> bash flow/run.sh` (flow/run.sh now keeps a NUM_CORES already set,
default nproc) on the RTL of commit 81d6d9e (logic identical; run before its header comment was
reworded), flow/constraint.sdc unchanged (4 ns from CLKD to CLKU, 5 % derate). Two floorplans:
the last round's (200 x 200 um die, 160 x 155 um core) and the one now in flow/config.mk (240 x
240 um die, 200 x 200 um core), which routes faster:

| figure | core 200 x 200 um (kept) | core 160 x 155 um | the last round's RTL (for reference) | limit |
|---|---|---|---|---|
| route_violations | 0 | 0 | 0 | 0 |
| slack_slow_ns (slow Liberty, 1.08 V, 125 C) | +0.288 | +0.293 | +0.062 | >= 0 |
| slack_fast_ns (fast Liberty, 1.32 V, -40 C) | +0.122 | +0.124 | +0.124 | >= 0 |
| logic_power_uw (typical, the flow's default activity) | 102 | 101 | 52.6 | reported; budget 10 from steady-state activity (R-7, R-11) |
| placement density | 41 % | 65 % | | |
| wall time on two cores (detailed routing) | 20.6 min (16.1) | 30.3 min (25.3) | | |

Synthesis: 1,430 cells, 15,600 um2 (the last round: 724 instances, 8,945 um2 at floorplan). The
slow-corner margin grew from 62 to about 290 ps: the captured decisions now pass only the 4:1
select and EN's clear. The cost is area, power and run time: the bracket (two 8-bit bounds, the
code before) and the four candidate next states double the logic, the power with the flow's default
activity is about 100 uW, ten times the R-11 budget (clock gates and a steady-state VCD are not
built yet), and the flow took about 20 minutes on two cores, over the bench table's
10 minutes. Later the routing tracks, cell padding and global-routing capacities were set for the
kit's pin grid (flow/config.mk, doc/failures/flow_route_time.md): the flow then took 3.0 minutes
on one core, with 0 violations and slacks +0.271 / +0.114 ns (run "final" there).

## Transistor check (schematic)

Run on this RTL: `signoff sim signoff/elbow_rail.toml loadreg --corner tt --at vdd=1.3` in a
private copy of the project at commit 81d6d9e with its own `make build` (the controller's Verilator
library built from this RTL); 15.5 minutes wall. The five mismatch samples that the command also
starts were stopped by hand (core share), so the mismatch rows have no figure from this run.
**Schematic**, tt, VIN 1.3 V, against the **model**'s loadreg record at the same first clock edge
(10 ns; `loadreg_tt_1.3_ph10` of the model run above):

| level | 50u | 250u | 1m | 500u | 100u | 50u | worst |
|---|---|---|---|---|---|---|---|
| mean error, schematic (mV) | +12.1 | -0.5 | -14.5 | +0.7 | -6.7 | -2.0 | 14.5 (met, 20) |
| mean error, model (mV) | +7.0 | -1.5 | -0.4 | -1.3 | +2.8 | +6.5 | 7.0 |
| ripple over the last half, schematic (mV p-p) | 56.5 | 29.5 | 51.0 | 14.7 | 24.4 | 21.9 | **miss** (10) |
| ripple over the last half, model (mV p-p) | 34.2 | 39.2 | 103.7 | 25.9 | 62.8 | 33.7 | **miss** |
| searches in the last half, schematic | 4 | 7 | 7 | 3 | 4 | 1 | **miss** (0) |
| searches in the last half, model | 3 | 6 | 7 | 5 | 3 | 3 | **miss** |

The sign-off command's rows from this run: regulation met on the schematic (14.5 mV; the last round
gave 32.9 mV on the same bench), loadreg_no_search missed (7), loadreg_ripple missed (56.5 mV).
VOUT's peak over the run 1.025 V (last round 1.043 V). Model and transistors agree in kind: searches
at every level, tens of millivolts of ripple, every level mean within 20 mV. They do not agree level
by level (the 1 mA level: -0.4 mV in the model, -14.5 mV on transistors), because which period a
search ends in decides a level's mean while the searches go on. Nothing else was run on
transistors with this RTL (no slow_cold or fast_hot, no mismatch seed, no step or start-up bench).

## Open items

1. **Searches in steady state (R-1, not closed).** The bracket search takes bounds only from
   crossings and, between crossings, moves on the side of VOUT without crediting a bound (crediting
   was tried and is worse: doc/failures/ctrl_bracket_first_cut.md). While VOUT hovers within a few
   mV of VREF the crossings come slowly and the bracket narrows to END_W only after many periods,
   so a search started by a load step is often still moving at the next step (load walk: up to 8
   searches in a level's last half, 76 to 162 mV p-p; limit record: 9 of 54 nominal points, and
   most offset points). The next step is a rule that ends a search from what the crossings say
   about the code's distance to the load (e.g. the number of periods between two VREF crossings
   against the move that separated them), judged over every case, not one. Round 6 tried ending
   every search at a VREF crossing on the mean code since the crossing before (the charge returns,
   so the mean current is the load's): 1 of 54 limit points still searching, but up to 10 codes
   off after a large excursion, and worse load-walk levels; not kept
   (doc/failures/ctrl_charge_balance_landing.md, with the analysis of the 100 uA level after
   500 uA, whose last half cannot hold 10 mV p-p: the excess drains at the load's 100 uA).
2. **Regulation at VIN 1.3 V (R-2), model:** slow_cold 72.3 mV, the crossing 56.1 mV, and tt
   1.2 V 43.3 mV miss; tt and fast_hot 1.3 V and every corner at 1.1 V meet 20 mV (10.0 to
   12.3 mV). On the schematic only tt 1.3 V was run: 14.5 mV (met), with searches and ripple at
   every level.
3. **Step:** recovery over 2 us at 1 to 4 phases of ten at five cases (up to 3.53 us); undershoot
   151 and 156 mV at fast_hot and tt 1.1 V (under 200, over the 120 stretch).
4. **Offsets -15 / +15 mV** (the droop window closed) miss at every case; the record keeps the case.
   A pair at 3 sigma of the difference (about -10.6 / +10.6 mV, the budget's 21 mV) is not in the
   record yet.
5. **A release followed at once by a 1 mA step** (tests/test_ctrl_model.py,
   test_droop_after_release_cut_jumps, tt 1.1 V, model): VOUT's minimum is 0.691 V against the
   test's 0.70 V. The release search's bracket [0, entry] clamps the droop jump at its hi, and only
   W_DROOP periods later is hi dropped and the code raised by 32. The test is kept with its limit
   and marked as an expected failure (strict: it fails again as soon as the case passes).
6. **Power (R-7, R-11):** the flow's logic_power_uw rose with the bracket registers and the four
   candidate next states (figures above); clock gating and power from a steady-state VCD are not
   built yet.

## The loop model

The trace of each run (build/model/traces/) has the columns t_ns, vout_v, code, mode (0 TRACK,
1 SAR, 2 HOLD), lo and hi.

`model/elbow_rail_loop.sv` runs the RTL unchanged in Icarus. Its equations follow, integrated by
forward Euler with a fixed 0.5 ns step.

- Array: I = code·I_unit(VIN - VOUT) + (255 - code)·I_leak, I_unit(v) = K (Vov v - v^2/2) below Vov
  and K Vov^2/2 above. K and Vov are a least-squares fit to the array bench's I(code 128, VOUT 0.6
  to 1.1 V) (benches/array.sp, array_iv.csv, schematic), residual at most 0.09 uA a unit.
- Load: VOUT/18 kohm + I_sink(t)·tanh(VOUT/0.1 V) (DR-4), up to seven steps with 10 ns edges.
- VOUT = vc + 0.1 ohm · i_c, with C = 1 nF.
- Comparators: each senses VOUT through its input filter, 9.9 kohm rppd onto 0.5 pF (4.95 ns),
  samples at each rising CLK edge while cmp_en is high and decides t_dec later. The controller
  captures at CLKD = CLK + t_cap and updates at CLKU = CLK + t_upd; the code reaches the gates
  t_drv = 1.5 ns later (d_cosim's 0.3 ns, the 2.5 kohm output, the drivers' <= 0.65 ns).

The array's current depends on VIN through VDS = VIN - VOUT and through the gate drive: the
inverters are supplied from VIN, so a unit's VSG is VIN. The array bench was run
(benches/array.sp, the kit's models at the corner, `.param vdd=1.1` or `1.3` at the end of the
deck, in a scratch folder with ngspice directly) at each (corner, VIN) and fitted K and Vov there
(model/run.py FITS). Moving only Vov one for one with VIN from the fit at the corner's own supply
(the simple way to evaluate the fit at another VIN) is 5 to 12 % off the bench's LSB at the other
VIN (tt 1.1 V: 6.52 against 6.91 uA; slow_cold 1.3 V: 19.4 against 17.4 uA), so each case has its
own fit. Comparator timing is the corner's, at its own VIN, for both supplies.

| case (corner, VIN) | LSB at VOUT 0.9 V (uA) | K (uA/V^2) | Vov (V) | leak a unit (nA) | t_dec / t_cap / t_upd (ns) |
|---|---|---|---|---|---|
| slow_cold, 1.1 V | 7.96 | 88.1 | 0.552 | 0.01 | 2.3 / 5.2 / 13.5 |
| slow_cold, 1.3 V | 17.37 | 83.5 | 0.720 | 0.01 | 2.3 / 5.2 / 13.5 |
| tt, 1.1 V | 6.95 | 64.7 | 0.637 | 0.05 | 1.8 / 3.9 / 10.3 |
| tt, 1.2 V | 10.74 | 61.5 | 0.732 | 0.05 | 1.8 / 3.9 / 10.3 |
| tt, 1.3 V | 14.83 | 60.0 | 0.818 | 0.05 | 1.8 / 3.9 / 10.3 |
| fast_hot, 1.1 V | 6.31 | 49.8 | 0.734 | 0.25 | 1.3 / 3.0 / 7.9 |
| fast_hot, 1.3 V | 13.23 | 45.8 | 0.922 | 0.25 | 1.3 / 3.0 / 7.9 |
| ff, -40 C, 1.1 V (crossing, `--cross`) | 8.86 | 78.0 | 0.668 | 0.05 | 1.3 / 3.0 / 7.9 |
| ff, -40 C, 1.3 V (crossing, `--cross`) | 18.47 | 70.6 | 0.854 | 0.05 | 1.3 / 3.0 / 7.9 |

Every fit's residual is at most 0.09 uA a unit over VOUT 0.6 to 1.1 V. The LSB spans 6.3 to
18.5 uA, a factor of 2.9, against 1.7 between the three corners at their own supply.
Leakage: 0.06 uA for all 255 units at fast_hot (array bench); the other values are upper guesses
with no effect. Offset sigma 4.74 mV (sa_comp bench, 20 seeds, tt); the limit record uses 5 mV.

Command: `python3 model/run.py [limit] [step] [startup] [loadreg] [second] [bench] [--cross] [--phases N]`
(all six by default; `--phases N` runs loadreg at N clock phases 0, 100/N, ... ns instead of 10,
40 and 70 ns). It compiles with `iverilog -g2012`, runs the cases in parallel with `vvp`, writes
`build/model/<record>.csv` and traces under `build/model/traces/`, and prints `name = value`
figures marked model; it exits non-zero when a compile, a run or a measurement fails. Each figure
is named by its case, e.g. `loadreg_tt_1.1_vout_err_mv_worst`. All records with `--cross
--phases 10` (nine cases, 729 runs): about 15 minutes wall on one job (`--jobs 1`). `python3 model/plot.py` makes doc/plots/ctrl_limit.png and
ctrl_step.png.

## ngspice: d_cosim

- Wrapper `rtl/elbow_rail_cosim.v`: `module elbow_rail_cosim(input [5:0] i, output [8:0] o)`,
  with i = {droop, up, en, rst_n, clk_upd, clk_cap} and o = {cmp_en, d[7:0]}. In the d_cosim
  instance the first node of a vector is its most significant bit. This is from ngspice's
  verilator_shim: input index 0 is bit msb, and outputs are scanned msb first.
- Build: `cd build/cosim && ngspice -b vlnggen ../../rtl/elbow_rail_cosim.v ../../rtl/elbow_rail_ctrl.sv`.
  Verilator's warnings stop the build; the RTL is clean under `--lint-only -Wall` with no
  warning turned off.
  It writes `build/cosim/elbow_rail_cosim.so` and `elbow_rail_cosim_obj_dir/`. Verilator's own
  flags plus `-fpic`; no -march=native. About 11 s.
- `spice/ctrl_cosim.spice`, `.subckt ctrl_cosim CLKD CLKU RST_N EN UP DROOP D7 D6 D5 D4 D3 D2 D1 D0
  CMP_EN VDD VSS`:
  - Inputs: adc_bridges on %vd(pin, VSS), in_low = 0.4·{vdd}, in_high = 0.6·{vdd},
    rise/fall delay 10 ps.
  - d_cosim: delay = 300 ps, a flop's clock to Q.
  - Outputs: dac_bridges to 0 / {vdd} with t_rise = t_fall = 100 ps, each through 2.5 kohm into
    its pin. That is the drive of sg13g2_buf_1 in sg13g2_stdcell_typ_1p20V_25C.lib: the slope of
    cell_rise against load is 2.78 kohm and of cell_fall 2.22 kohm. The slow library will be
    weaker.
  - Pin loads from the same Liberty: UP and DROOP 1.55 fF each (sg13g2_dfrbp_1 D pin), CLKD and
    CLKU 2 fF (a clock-root buffer), RST_N 10.3 fF (two RESET_B pins), EN 1.55 fF.
  - These R and C stand for cell drive and pin capacitance, not for drawn devices.
- `$ROOT`: the model line is `simulation="$ROOT/build/cosim/elbow_rail_cosim.so"`. Whether signoff
  replaces $ROOT inside a file that a deck `.include`s was not tested here: no bench of the
  project's configuration uses the subcircuit yet, and no signoff run was made. signoff inlines
  `.include ../spice/...` (a probe run shows the subcircuit text in run.sp) and replaces
  $ROOT in the deck. If the replacement happens after inlining, the line works as it is. If not,
  the deck can carry `.model ctrl_lib d_cosim(simulation="$ROOT/build/cosim/elbow_rail_cosim.so"
  delay=300p)` itself, and the line in the subcircuit would have to be removed. One `signoff sim`
  of any whole-IP bench answers this.
- Test: `python3 -m pytest tests/test_ctrl_cosim.py` (10 s with the build, under 1 s without).
  In a shared work tree, set ELBOW_RAIL_COSIM_SO to a library of your own: after an RTL edit the
  test otherwise rebuilds build/cosim, which whole-IP runs may be using (a library rebuilt under others'
  runs once had to be put back);
  `ELBOW_RAIL_COSIM_SO=/path/elbow_rail_cosim.so` runs it on a library built elsewhere, without
  building build/cosim.
  It builds the .so if missing or stale, and runs `tests/cases/ctrl_cosim.cir` (clocks through
  50 ohm with 1 ns edges, RST_N and EN through 1 kohm, UP and DROOP high through 1 kohm) with $ROOT
  put in. It checks: code 0 and CMP_EN low in reset; the code only climbs, is 64 at 1.5 us (the
  jump, held) and 96 at 3.9 us (one re-raise by 32 after 16 held periods); EN low gives code 0 and
  CMP_EN low while CLKD still toggles; EN high searches again. Saturation at 255 is no longer
  reached in this deck's 4 us.

## Logic benches (Icarus)

### DROOP in every mode

`bash tests/logic/ctrl_droop.sh [RTL]` compiles `tests/logic/ctrl_droop_tb.sv` with the RTL (its
default parameters, read from the instance). Over 3000 periods of fixed-seed random comparator
segments (above VREF, in the window, below it; 1 to 12 periods each) it checks at every CLKU edge
after start-up: DROOP captured in TRACK raises the code by 2^S0_LOG2 at once (saturating at 255);
in HOLD, after W_DROOP held periods, by 2^R_LOG2 inside the bracket (full, with hi dropped, when the
code is at hi); in SAR the code is never lowered, and is raised at once when DROOP newly sets below
hi and after NP periods when it persists. It prints `checked_track/sar/hold = N` and
`droop_misses = N`, and exits non-zero on a miss. `tests/test_ctrl_droop.py` runs it, requires each
mode checked at least 3 times, and runs it on a copy in which DROOP in SAR sends the code to the
middle of its bracket (a deliberate test bug: the middle can lie below the code), which must fail.
The bench's expectations changed with the rules: DOWN (the old release mode) is gone, and the HOLD
raise now stays inside the bracket, as the bracket rules ask (Architecture, controller).

## Reset test (Icarus)

`bash tests/logic/ctrl_reset.sh` compiles `tests/logic/ctrl_reset_tb.sv` with the RTL. Every input
starts unknown. RST_N is asserted between clock edges, then released with EN high and random,
fixed-seed UP decisions. d and cmp_en are sampled 1 ns before every CLKD and CLKU edge (601
samples). It prints `unknown_outputs = 0` and takes under 1 s. `tests/test_ctrl_reset.py` also runs
it on a copy of the RTL with a deliberate test bug (the code register without reset), and the
figure becomes non-zero. In this Icarus, `$isunknown({d, cmp_en})` reported every sample unknown
even when the values printed were 0 and 1, so the test uses `(^{d, cmp_en}) === 1'bx`.
