# Controller: the bracket search's first cut, variants tried on the loop model

**Seen** (model, `python3 model/run.py loadreg step --cross --phases 5`, nine corner/VIN cases,
scratch output folders; each variant an edit of rtl/elbow_rail_ctrl.sv before the committed one;
figures are the worst over the cases unless said). The kept rules are in doc/controller.md.

| variant | what failed | cause | kept? |
|---|---|---|---|
| the next state written as one function of (state, up, droop), instantiated four times for the 4:1 select | the stock flow's placement stopped: 2,935 cells, 34,062 um2 in a 24,772 um2 core (137 %) | every copy carried its own adders and compares of the updated bounds | no: the values that do not depend on the decisions (moves, middles, compares) are computed once from the registers; the four copies only select (1,424 cells in the first placed run) |
| SAR moves by halves toward hi while VOUT is below VREF, no end at hi | at 1 mA, slow_cold 1.1 V, the code stopped at hi = 124 with VOUT at 0.8968 V for 10 us (limit record), no move and no crossing | the array's output conductance holds VOUT a few mV under VREF at a code that carries the load there; half way from hi to hi is hi | yes: below VREF at hi with no crossing, TRACK |
| every upward SAR move capped at 2 code + 2, DROOP included | loadreg 250 -> 1000 uA inside a search: 10, 22, 46, 94 ... VOUT fell to 0.70 V (tt 1.1 V); worst level 88 to 298 mV | a droop needs the jump at once, not a doubling from a light-load code | the cap is kept only for moves out of the window (VREF falls, persistence below VREF) |
| DROOP inside a search moves half way to hi and approaches a stale hi by halves | the same step: 44, 58, 65, 69, 71, 72 with VOUT at 0.60 V before hi was dropped | six halvings at two periods each before the drop rule could act | no: DROOP in a search goes back to HOLD with the jump kept inside the bracket |
| persistence above VREF moves half way to lo | the 100 uA level after 500 uA (a release during a search) 60 to 194 mV: 47, 43, 41, 40 toward a stale lo, then halves every two periods | the same slow approach to a bound the load had left | no: above VREF for NP periods the code goes to lo at once (then the drop rule) |
| persistence credits a bound (hi = code above VREF, lo = code below) | step recovery not settled at five of nine cases; worst loadreg level 11.5 to 210 mV | VOUT above VREF from stored charge is not a current above the load (the round-1 fault again) | no; the lo credit alone: step recovery still over 2 us at every case |
| a second period of DROOP inside a search opens a new droop search (+64 from the code) | worst loadreg level 7 to 66 mV, step recovery not settled at three cases | the new search's jump overshoots the loads the first search had nearly found | no |
| END_W 4, NP 3, NRUN 3 (each with the other kept rules) | worst loadreg level 11.8 to 29.5 mV (END_W 4), 15 to 98 mV (NP 3), 11.8 to 29.5 mV (NRUN 3); step recovery over 2 us at four to six cases | NP = 3 slows the release; the others leave searches running at the levels | END_W = 8 kept: worst level 10.0 to 12.2 mV at six of nine cases, 42 to 50 mV at the other three, in this 5-phase run |

| the SAR ends in TRACK after K_SAR = 8 periods, whatever the bracket's width (a scratch copy of the RTL of commit 81d6d9e with a 4-bit period count; `python3 model/run.py limit loadreg -P K_SAR=8`, loadreg at its default three phases) | limit record worse: searches at nominal offsets at all seven cases (1 to 16 in 10 us), worst ripple 23.9 to 143 mV; load walk worst level 11.9 to 43.7 mV | the track, handed a code a few LSB off, swings into the release rule (NRUN) and a new search starts | no |
**Cause (common).** The comparators give the side of VOUT, and only a crossing gives the side of
the current; between crossings every rule is a guess that stored charge can mislead. The kept rules
take bounds only from crossings and move on persistence without crediting a bound, which ends a
search slowly when VOUT hovers near VREF: searches go on at the load walk's levels (doc/controller.md,
Open items).

**Fix:** open (doc/controller.md, Open items).

**A steady-state cycle read from the model's trace** (`limit` case tt 1.3 V, 100 uA, nominal
offsets, RTL of commit 81d6d9e; the load's code is about 6.8): the search stays in SAR with the
bracket [0, 12] for the whole 10 us, the code going 12, 6, 0, 2, 6, 9, 11, 12, 6, ... every 1.2 us.
At 12 VOUT rises through VREF (hi = 12) and the code halves to 6; VOUT stays above VREF on the stored
charge for NP = 2 periods, so the persistence rule sends the code to lo = 0; VOUT then falls through
VREF, but the crossing is credited to min(c0, c1) = 0, so lo never rises and hi - lo never reaches
END_W. The persistence move to a lo that no crossing has raised, and a fall's credit taken from the
code the persistence move itself set, are where the next round should start.
