# Controller: DROOP during the release search gave a cut back instead of jumping

**Seen** (logic, round 3, `bash tests/logic/ctrl_droop.sh` on round 2's RTL, commit 8eb99aa): 34
of 36 periods with DROOP captured in DOWN moved the code by the last cut (often 1 to 3 codes)
and went to TRACK, which jumps only one period later. In the first round's transistor run (tt,
VIN 1.1 V, loadreg; docs/failures/ip_loadreg_collapse_1v1.md) DROOP outside track ramped +1 a
period and VOUT fell to 0.35 V at the 1 mA level.

**Cause.** Round 2 treated DROOP in DOWN as "the last cut was one too many". When the load rises
while the code is being cut (or the cuts went far below the load), that costs a period at 45 to
75 mV a period.

**Fix.** DROOP in DOWN jumps by S0 and holds at once, as from TRACK (parameter DN_JUMP = 1).
tests/logic/ctrl_droop_tb.sv now checks, over 3000 periods of random comparator decisions, that
DROOP raises the code by S0 at once in TRACK, SAR and DOWN and by 2^R_LOG2 after W_DROOP periods
in HOLD; tests/test_ctrl_droop.py keeps round 2's rule as a planted bug that the bench catches.
