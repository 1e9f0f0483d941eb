# Controller: a register-selected landing step cost the slow-corner setup slack (round 4, fixed)

**Seen** (`FLOW_WORK=/tmp/f4/flow bash flow/run.sh`, the stock OpenROAD flow, 4 ns CLKD to CLKU,
slow Liberty, 5 % derate): with the round-4 RTL whose options were all off but whose HOLD landing
read a 3-bit register (lnd, step back = 1 << lnd) in place of round 3's constant, slack_slow_ns =
-0.187 (route_violations 0, slack_fast_ns 0.117, 54.4 uW). Worst path: up_q through the code's
next-state adder and saturation to d[3] (4.26 ns arrival).

**Cause (likely, not isolated).** The landing step became a variable shift (a 3-to-8 decoder)
feeding the same adder, with the register's fan-out, on a path that had no margin. The two runs
differ only by this change in the RTL, but flow/config.mk (the lead's file, a larger floorplan)
was being edited in the work tree around the first run (committed 22:15:50 as c644d04, the first
run started at about 22:15), and placement alone can move a path by tens of ps; no run of the
first RTL with the committed config.mk was made to separate the two.

**Fix.** The landing uses the register only when BISECT = 1; otherwise round 3's constant steps.
Rerun (`FLOW_WORK=/tmp/f4/flow2`): slack_slow_ns = +0.062, slack_fast_ns = +0.124, route_violations 0,
logic_power_uw 52.6, 724 instances, 8,945 um2 at floorplan. The margin is 62 ps: BISECT = 1 would
need the flow rerun (not done).
