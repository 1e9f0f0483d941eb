# Controller: rounds 1 to 4 of the search, and why each was replaced

One note for the four rounds of the first search (rules tuned without a bracket). Their figures were
made on the loop model (`python3 model/run.py`, the RTL of each round) and, where said, on the
schematic with the controller through d_cosim. All of it is replaced by the bracket search in
doc/controller.md (Design review, R-1, R-5). Each entry: what failed, its cause, what was done.

| # | what failed (where seen) | cause | fix then (kept now?) |
|---|---|---|---|
| 1 | First search: jump S0 = 128 on DROOP, then a SAR halving with UP's sign; code 3 -> 131, VOUT to 1.05 V, then the halving drove the code to 11-19 for a load near 36; undershoot 125 to 397 mV, no recovery in 6 us (model, LSB 10 uA) | UP is the sign of the voltage error, not of the current error: after a droop is refilled VOUT stays above VREF while the current is already short; 128 units overshoot 100 mV in a period | one PD law with an adaptive gain, S0 = 64 (no: the PD gain rise is gone; S0 = 64 stays) |
| 2 | The adaptive gain locked into a 4-up, 4-down cycle, 31 mV p-p at 0.5 mA (model, LSB 15 uA) | each reversal halved the gain and each run of 4 doubled it: the cycle fed itself | doubling only after 2 N_RUN inside a search, N_RUN = 5 (no: no gain rise now) |
| 3 | Start-up: the code sat at 64 for 8 periods while the 1 nF was still charging normally, was raised to 128, VOUT overshot 78.5 mV (schematic, tt) | 8 periods are shorter than the normal charge of 1 nF to 0.87 V with 64 units (9 to 15 periods) | start-up waits 16 periods and raises by 32 (yes: W_HOLD = 16, R_LOG2 = 5) |
| 4 | After a release the code fell 1 LSB a period; overshoot 207 mV, not back in 3.5 us (schematic, tt) | 450 uA of excess adds 45 mV a period; the track needs tens of periods | a release search: 3 periods above VREF cut by a quarter, then halve every period (replaced: the release search now opens [0, entry] and moves inside it) |
| 5 | A SAR landing on UP's sign dived below the load (64, 48, 40, 36, 34 for a load at 46), VOUT fell through VDROOP, a new jump (model, round 2) | the same as 1: UP is the voltage's sign | landing by 32, then track at once (replaced: the landing is the middle of the bracket) |
| 6 | A landing step as large as the jump (S0 = 32, back 32) locked start-up at 1 mA: 96, 128, 96, ... (model, slow_cold 1.1 V) | the step back returned exactly to the code that had let VOUT droop | the landing is half the jump (kept in spirit: the middle of [lo, hi] is never a bound) |
| 7 | DROOP during the release search gave the last cut back and tracked; 34 of 36 such periods missed the jump (logic bench); VOUT fell to 0.35 V at 1 mA on transistors (round 1, tt, 1.1 V) | the rule assumed the last cut was one too many; a load that rose meanwhile costs a period at 45 to 75 mV | DROOP in DOWN jumps at once (replaced: DROOP in a search is a crossing that raises lo and moves the code to the middle of the bracket; tests/logic/ctrl_droop_tb.sv checks the new rule) |
| 8 | The light-load cycle (the principal fault, R-1): at 100 to 250 uA a release cut to 0-3, a droop jump of 64 (six times the load's code), a landing near 34, the next cut; 60 to 175 mV p-p, 8 to 19 searches in 10 us at 250 uA at every corner (model); 57 to 169 mV at loadreg's 250 uA level on transistors | both searches were sized in codes for the 450 uA step while the LSB spans 6.3 to 18.5 uA; each move left the range in which the crossings before it had placed the load; VOUT above VREF from stored charge was read as current above the load | rounds 3 and 4 (below) did not close it; the bracket search replaces the rules |
| 9 | Round 3: give-back 2^(msb(entry) - 3) after the cuts, DROOP in DOWN jumps: loadreg worst level 57 / 37 / 53 mV at VIN 1.3 V, 34.5 mV at tt 1.2 V (model) | the cycle of 8 still ran | not kept |
| 10 | Window interpolation (round 3): the load's code from the periods VOUT took to fall and rise through the 30 mV window; off by 5 to 15 codes, worst loadreg level 20 to 300 mV with one-step parameter changes (model) | whole-period counts: a window crossed in 0 or 1 samples carries no usable slope | not committed |
| 11 | Round 4 options, all off (BISECT, N_LO, BOOT_Q, DN_BACK, BS_SAR, ND_CAP): the best, a two-period release threshold, met loadreg within 21 mV at every case but made the 1 mA track swing start cuts (start-up at 1 mA never settled, undershoot up to 162 mV) (model) | which period a search starts in decided the level; a falling and a rising VOUT above VREF look the same to the two comparators | options removed from the RTL (R-5); their idea, the load bracketed between a cut and the entry code, is the kept rule, with bounds taken only from crossings |
| 12 | Round 4 flow: a register-selected landing step gave slack_slow_ns -0.187 (stock flow, 4 ns CLKD to CLKU) against +0.062 with the constant step | a variable shift into the next-state adder on a path with no margin (not isolated from a floorplan change made at the same time) | the next state is now computed for each (up, droop) pair from registered state, so the decisions only drive a 4:1 select (R-10) |
