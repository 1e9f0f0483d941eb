# Controller flow on rule set B14: no placement, then 107 uW of logic power

**Seen.** On the B14 RTL as committed (f7f02dc) the flow stopped in global placement (GPL-0301,
utilisation 141 %). Yosys with the kit's speed script mapped the controller into 2,839 cells
(29,829 um2), and the padding of two sites on each side added 20,600 um2 in a 39,249 um2 core.
Once the design placed (run r1 below), logic_power_uw was 107 uW from the activity of steady
regulation at 50 uA, against the plan's budget of 10 uW.

**Cause.** Four, on top of each other.
1. The speed script maps the 14-bit by 6-bit divider with its buffers and upsized gates, where
   every path but the 4 ns select has 96 ns to spare.
2. CTS inferred sg13g2_buf_16 as its only clock buffer. Sixteen of them drew 31.6 uW, mostly their
   own internal power at 10 MHz.
3. Every one of the 43 flops was clocked in every period, about 0.65 uW each at 10 MHz with no
   data change. In steady regulation at 50 uA the controller stays in TRACK with the code between 2
   and 7, so 22 state bits, d_prev and the reset and enable synchronisers hold.
4. The divider and the start-up and lift arithmetic read the code, sum and count, which change in
   every period, while only DROOP_HOLD, DRAIN and REFILL read the mean, only CLIMB_UP the start-up
   moves, and only LIFT_HOLD the lift moves.

**Runs.** `NUM_CORES=2 FLOW_WORK=/tmp/flow/rN bash flow/run.sh` for each row, one run at a time,
each on top of the rows above it unless marked as a trial. Power in uW at typical (report_power,
6_final.odb with its SPEF), first with the flow's default activity, then from the steady-state VCD.
Sequential, combinational and clock are report_power's groups from the VCD. The slacks are run.sh's
worst of setup and hold at each corner. Cells and area are the routed standard cells without fill.

| run | change | power default / from activity | sequential / combinational / clock | slack slow / fast (ns) | wall (s) | cells, area (um2) |
|---|---|---|---|---|---|---|
| r0 | none (B14 as committed) | no placement | | | 20 | 2,839, 29,829 (synthesis) |
| r1 | area script (ABC_AREA), die 320 um | 4,020 / 107 | 28.2 / 46.8 / 31.9 | 0.275 / 0.116 | 118 | 2,022, 20,428 |
| r2 | clock buffers sg13g2_buf_1 only | 4,000 / 82.4 | 27.8 / 46.9 / 7.7 | 0.266 / 0.113 | 106 | 2,022, 19,819 |
| r3 | operands zeroed outside their modes (RTL) | 8,230 / 54.2 | 27.8 / 19.6 / 6.8 | 0.267 / 0.113 | 94 | 2,095, 19,944 |
| r4 | three clock gates (RTL) | 3,310 / 38.4 | 13.4 / 18.5 / 6.5 | 0.254 / 0.104 | 116 | 2,344, 22,713 |
| r5 | trial: CTS -delay_buffer_derate 0 | the same as r4 | | | 111 | |
| r6 | CTS -no_insertion_delay | 3,310 / 35.6 | 13.4 / 18.4 / 3.8 | 0.088 / 0.121 | 102 | 2,338, 22,718 |
| r7 | PLACE_DENSITY 0.7 | 3,230 / 34.6 | 12.9 / 18.0 / 3.7 | 0.081 / 0.119 | 109 | 2,333, 22,669 |
| r8 | die 280 um | 3,220 / 35.4 | 13.0 / 18.7 / 3.7 | 0.165 / 0.119 | 111 | 2,338, 22,687 |
| r9 | no cell padding | 3,140 / 33.4 | 13.0 / 16.9 / 3.6 | 0.120 / 0.121 | 163 | 2,334, 22,647 |
| r10 | die 240 um | 3,130 / 33.7 | 12.9 / 17.0 / 3.7 | 0.196 / 0.118 | 199 | 2,335, 22,613 |
| r11 | trial: clock gate on the DROOP capture (RTL) | 5,200 / 33.8 | 12.5 / 17.4 / 3.9 | 0.154 / 0.116 | 170 | 2,362, 22,655 |
| r12 | trial: PLACE_DENSITY 0.8 | 3,130 / 33.5 | 12.9 / 16.8 / 3.8 | 0.109 / 0.116 | 207 | 2,330, 22,618 |
| r13 | trial: no logic gates above the smallest drive (DONT_USE_CELLS) | 2,840 / 33.9 | 12.8 / 17.5 / 3.6 | 0.130 / 0.118 | 213 | 2,339, 21,760 |

The power from the flow's default activity follows no change of the design, because OpenSTA's
default input activity propagated through the divider dominates it. Only the power from activity
is compared here.

**Trials not kept.** r5: neither the option nor `set_cts_config -delay_buffer_derate 0` (tried by
hand on r4's placement) removed the latency balancer's seven delay buffers. Note that the Tcl of
`clock_tree_synthesis` as installed tests `[info exists info exists keys(-delay_buffer_derate)]`.
r11: the sequential power fell by 0.4 uW, and the clock and combinational power rose by 0.6 uW. r12
gained 0.2 uW for 87 ps of slow-corner slack and a slower route. r13 drew 0.2 uW more. Before r1,
ABC_CLOCK_PERIOD_IN_PS of 4000 with the speed script, and of 4000 and 50000 with the area script,
gave the same mapping as without it. r9 (33.4 uW in a 280 um die) was not kept, because the 240 um
die draws 0.3 uW more in 27 % less area. Without padding the detailed router finds more violations
in its first passes (362, 74 and 91 in r10 against 308, 35 and 20 in r8, zero after the fourth in
both), so the flow took 182 to 199 s on two cores against about 110 s
(doc/failures/flow_route_time.md).

**Fix.** Commits on the flow and the RTL, in the order of the table.
- flow/config.mk: ABC_AREA 1, clock trees of sg13g2_buf_1 with the clock gates as plain sinks
  (CTS_ARGS with -no_insertion_delay), the 240 um die at PLACE_DENSITY 0.7 without padding.
- rtl/elbow_rail_ctrl.sv: the landing, start-up and lift operands are zero outside the modes that
  read them, and three instances of rtl/elbow_rail_cg.sv gate the reset release, the enable
  synchroniser's second and third stages, and the 22 held state bits with d_prev. The held gate's
  enable is computed for each of the four candidates from registered state and selected by the
  captured decisions, like the next state.
- elbow_rail_cg.sv is read wherever the RTL is compiled: flow/config.mk, the Makefile's vlnggen
  rule, model/run.py (also the flop count, which reads the kit's Liberty so the gates count as
  cells), model/logic_bench.py, tests/logic/ctrl_reset.sh and ctrl_droop.sh, and
  tests/test_ctrl_reset.py, test_ctrl_cosim.py and test_ctrl_params.py.

The behaviour is unchanged: `model/run.py limit --jobs 2` gives a limit.csv identical to that of
f7f02dc, `model/logic_bench.py` gives the same 46 failures and identical traces in all 33 runs, and
the routed netlists of r4, r6 and the final run in the logic bench (`--netlist`) give the same code
and VOUT traces as the RTL in all 33 runs. Verilator `--lint-only -Wall` on both files is clean, and
the six controller test files pass and fail as on f7f02dc (23 passed, 9 failed). Final run
(`FLOW_WORK=build/flow`, 182 s): route_violations 0, slack_slow_ns 0.196, slack_fast_ns 0.118,
logic_power_default_uw 3130, activity_pins 7509, logic_power_uw 33.7.

**Where the 33.7 uW goes.** Per instance, from the VCD:

| part | instances | uW |
|---|---|---|
| flops clocked in every period (code[2:0], sum[3:0], count[1:0], cnt[1:0], u_prev) | 12 | 10.2 |
| capture flops (up_q, droop_q, en_s1, cmp_en) | 4 | 2.7 |
| gated flops | 27 | 0.1 |
| clock gates | 3 | 0.6 |
| clock buffers | 20 | 3.1 |
| buffers for Liberty's fanout limit of 8, and the port buffers | 135 | 4.9 |
| synthesised logic | 2,134 | 12.2 |

The 10 uW budget is out of reach with this rule set. At 50 uA the VREF comparator changes its
decision in every period, each crossing moves the code by 3 and opens a new interval, so the low
bits of the code, sum, count and cnt change in every period. Their twelve flops alone draw 10.2 uW,
and the next-state logic of all four candidates, the interval sum and the select switch with them.
Reaching 10 uW needs a rule set under which the state holds in steady regulation, for example a
code that holds while the crossings alternate period by period, and an interval sum kept only
where a landing can follow. Then only the four capture flops, the clock gates and their clock tree
would switch in every period.
