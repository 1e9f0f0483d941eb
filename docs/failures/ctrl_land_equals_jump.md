# Controller: a landing step as large as the droop jump locked start-up at 1 mA

**Seen** (model, round 3, slow_cold at VIN 1.1 V, start-up into 1 mA, S0 = 32 tried with the
landing left at 2^LAND_LOG2 = 32): after the start-up search reached code 128, the code alternated
96, 128, 96, ... every period for the rest of the run, VOUT 0.861 to 0.875 V, never within the
start-up band: `startup_slow_cold_1.1_load1000_us = inf`.

**Cause.** A droop jump of 32 followed, when DROOP cleared, by a step back of 32 returns exactly
to the code at which VOUT drooped; the search can never move.

**Fix.** The step back is half the jump that came before it: 2^LAND_LOG2 = 32 after the 64-code
start-up jump, S0 / 2 after a droop in regulation (rtl/elbow_rail_ctrl.sv, HOLD). The start-up
jump has its own parameter (SB_LOG2 = 6), so a smaller S0 cannot slow the start-up. S0 stays 64
in the kept setting (S0 = 32 lengthened the step recovery past 2 us at four of seven cases).
