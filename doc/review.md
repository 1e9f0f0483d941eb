# elbow-rail: review table

The findings of the design review of the plan (DR-1 to DR-10), of its second review (cases 1 to
3), of the review of the first landing (R-1 to R-8) and of the revised plan (R-9 to R-13), each
with the test or run that shows it, the figure that run gave and whether it is closed. A finding
is closed only where its run was made and met at every corner the finding names; "open" says what
is missing. Figures name their run and their source (model, schematic or extracted layout).

Runs named below:
- **S5**: `signoff run signoff/elbow_rail.toml` inside `.ci/run` on a fresh clone of commit 3e87603
  (empty HOME), 22 Dec 2026 17:27 to 17:48 UTC: the comparators from their schematics, array_core
  from its **extracted** layout (Magic's extraction less the 69 dummies whose four terminals are one
  net, layout/pex_drop_shorted.py), the controller of the bracket search through d_cosim, CLK with
  breakpoints through its edges and the comparators' decision window (R-3); all three corners;
  mismatch seeds as the rows ask. The same .ci/run signed off array_core alone (signoff/array_core.toml,
  Magic's extraction as written): SIGNOFF PASS. Each figure is in its run folder's post.log;
  doc/datasheet_figures.md holds them all.
- **S4**: `signoff run signoff/elbow_rail.toml` at commit ceba419: the comparators from their
  schematics, array_core from its **extracted** layout (capacitance only), the controller of the
  bracket search through d_cosim; all three corners; mismatch seeds as the rows ask. Started
  03:45 UTC; its simulations ran until about 04:31 and the flow after them; five of its 31 whole-IP
  runs stopped (R-3).
- **L2**: `signoff run signoff/array_core.toml` at commit 4fa4566 (the drawn array alone: DRC, LVS,
  extraction, 20 DNL seeds at each corner on the extracted netlist): SIGNOFF PASS
  (doc/blocks/array_core.md).
- **M4**: the loop model, `python3 model/run.py limit step startup loadreg second bench --cross
  --phases 10` on the RTL of commit 81d6d9e, from the **model**; tables in doc/controller.md.
- **H**: hand reruns of stopped whole-IP decks and the crossings (schematic), named in
  doc/failures/ip_timestep_newton.md and doc/crossings.md; R3-A to R3-E and T are hand runs of
  the sign-off decks named there and in doc/failures/ip_run_time.md; XR2 is the second run of the
  crossings (doc/crossings.md).
- **S3**: the previous landing's sign-off run (commit 6f11cd8, schematic, the controller before the
  bracket search), kept where a figure of it is compared.

## Design review of the plan

| finding | test or run | figure | status |
|---|---|---|---|
| DR-1 track loop under-damped; limit cycle fails ripple | startup.ripple_mv (row ripple) in S5; controller clocked by CLKU (row update_by); M4's limit record over 50 uA..1 mA | S5: ripple at 0.5 mA 5.36 / 2.79 / 5.05 mV (tt / slow_cold / fast_hot); CLKU 7.85 / 10.25 / 13.50 ns (fast_hot / tt / slow_cold); M4: 2.6 / 1.6 / 4.4 mV at 0.5 mA at each corner's own supply; searches and over 10 mV at 9 of 54 (case, load) points, and at every loadreg level on transistors (R-1) | open: ripple at 0.5 mA met at every corner; steady-state searches at other loads (R-1) |
| DR-2 search double-steps and rings | step.undershoot_mv, step.recovery_us, startup overshoot in S5 | S5: undershoot 123.2 / 134.1 / 127.3 mV, recovery 0.72 / 1.98 / 2.21 us (tt / slow_cold / fast_hot); start-up overshoot 19.7 / 12.1 / 10.2 mV | open: recovery 2.21 us at fast_hot (limit 2); M4: over 2 us at 1 to 4 of 10 phases at five cases |
| DR-3 no downward path after a release | loadreg levels after 1 mA and the step's release in S5 | S5: regulation's worst level 4.7 to 14.5 mV at five cases, 38.6 mV at slow_cold 1.3 V; release overshoot 74.9 / 114.9 / 109.2 mV, back in 1.42 / 2.32 / 1.96 us (tt / slow_cold / fast_hot) | open: slow_cold 1.3 V misses; the release still goes through searches (R-1) |
| DR-4 ideal sink drives VOUT negative while the array is off | tanh load in every whole-IP deck; VOUT at t = 0, minimum and peak printed (S5) | S5: VOUT minimum -0.40 to +0.90 mV over all 27 whole-IP runs; EN toggled under 1 mA: not built | open: the make target for EN toggled under 1 mA (pending en_toggle_1ma) |
| DR-5 a flat-LSB model cannot agree | array bench sweeps VOUT 0.6..1.1 V at a few codes at nominal (array_iv); the model takes I(code, VIN - VOUT) fitted per corner and supply; model bench | no CI figure: the model bench is not built  | open (pending model_bench) |
| DR-6 undershoot depends on the step's phase | step deck places the step from VOUT at the target instant of a first pass (R-6); droop_phase rows in S5; ten phases in M4 | S5: crossing 30.5 / 31.7 / 36.6 ns after the edge (tt / slow_cold / fast_hot; rows ask 20..40); M4: worst of ten phases 71 to 156 mV | placement closed at every corner; the transistor ten-phase sweep is not built (pending step_phase_sweep) |
| DR-7 kickback becomes offset | comp bench: offset with 10 kohm against 0 ohm, same sample (row kickback), every corner; regulation_mismatch | S5: kick shift 0.75 mV at all three corners (limit 2); offset sigma 4.74 mV (20 seeds, tt, comp bench, S3); regulation_mismatch at VIN 1.3 V 12.0 to 45.7 mV | kick closed; regulation_mismatch open (R-1) |
| DR-8 DNL budget over its limit | array bench, 20 seeds at tt, slow_cold, fast_hot (row dnl) on the extracted layout, in S5 (both configurations) | S5: worst 0.177 LSB over 60 runs on Magic's extraction (signoff/array_core.toml), 0.186 LSB over 60 on it less the shorted dummies (signoff/elbow_rail.toml: ngspice draws each device's mismatch in netlist order, so the same seeds give other draws; limit 0.5); unit sigma(I)/I 0.50 % (doc/blocks/array_core.md) | closed on the extracted layout |
| DR-9 CI would overrun 30 minutes | run folders of the fresh-clone CI (minutes from each run.sp to its last run.log write) | S5: .ci/run 20.6 minutes on 8 cores; simulations 145 core-minutes (loadreg 89.5, whole-IP runs 2.7 to 6.0 min each); the table "CI time" below; S4 took 78 minutes and about 387 core-minutes | closed |
| DR-10 droop window margin thin | startup.ss_searches (row ss_no_search) in S5; loadreg searches rows; M4's record with 3-sigma offsets | S5: 0 searches in the last 4 us at 0.5 mA at every corner; searches in every loadreg level (R-1); M4: searches at most offset points | open |

## Second review of the plan (cases from reading the plan)

| case | what was done | test or run | figure | status |
|---|---|---|---|---|
| 1. search holds the code while DROOP is set: start-up into 1 mA sticks below 0.87 V | bounded wait: while DROOP stays set the code is raised again every W_HOLD = 16 periods at start-up and every 2 periods after a droop, up to 255 | row startup_1ma (startup bench, slow_cold, 1 mA) | S3: 9.36 us (limit 10); S4: no figure, the run stopped at 6.66 us (R-3); S5: 4.90 us; M4: 4.34 us | fixed |
| 2. EN low stops the controller's only clock, array stays on | CLKD and CLKU keep running; the controller's synchronised enable cmp_en gates only the StrongARM core's clock, after the CLKD tap (new sa_comp port EN); EN low gives code 0 | rows disabled_code and disabled_clkd (enable bench: regulate at 0.5 mA, EN low, load to 50 uA, EN high) | code 0 and 20 CLKD edges in 2 us at every corner, S5 | fixed |
| 3. CLKD leaves no time for the logic; wrong codes latched | UP and DROOP captured in one flop each on CLKD; code and state updated on CLKU, a later tap of the comparator's chain; the flow constrains both paths (clk_upd 4 ns after clk_cap, UP/DROOP steady 1 ns before CLKD) | rows capture_margin, update_window, update_by (comp bench); flow rows slack_slow and slack_fast | S5: CLKD 1.70 ns after the slowest 1 mV decision (fast_hot); CLKU - CLKD 4.83..8.34 ns; slack +0.271 / +0.114 ns | fixed at the three corners; at the crossings CLKU - CLKD is 3.92 ns at ff / -40 C / 1.3 V and CLKU 17.51 ns at ss / 105 C / 1.1 V (doc/crossings.md; pending) |

## Review of the first landing and of the revised plan (R-1 to R-13)

| finding | what was done | test or run | figure | status |
|---|---|---|---|---|
| R-1 the search cycles in steady state at mid loads | the search keeps a bracket [lo, hi] credited from crossings, each search opening its own (doc/controller.md); rows loadreg_no_search, loadreg_no_search_mismatch, loadreg_ripple, loadreg_ripple_mismatch judge the last half of every loadreg level on transistors | M4 limit record (54 nominal points); S5 loadreg at every corner, VIN and sample | M4: searches and over 10 mV at 9 of 54 points (97 to 151 mV at 250 uA, VIN 1.3 V); S5: searches in the last half of the worst loadreg level 7 to 10 at every nominal case and 4 to 11 in every sample, ripple there 55.1 to 143.6 mV p-p (limits 0 and 10 mV); at the crossing ss / 105 C / 1.1 V the start-up at 0.5 mA does not settle (XR2) | open after six recorded rounds (doc/failures/ctrl_rounds_1_to_4.md, ctrl_bracket_first_cut.md, ctrl_charge_balance_landing.md): searches go on while VOUT hovers near VREF; round 6's landing at the mean code between VREF crossings leaves 1 of 54 limit points searching (model) but lands up to 10 codes off after a large excursion (the unit current falls with VDS), worsening the regulation row's levels, so not kept; analysis in round 6's note: the 100 uA level after 500 uA cannot hold 10 mV p-p in its last half with two comparators and a pull-up array (the excess drains at 100 uA) |
| R-2 regulation at VIN 1.3 V misses | the bracket search; the release starts when the track moves below lo with VOUT above VREF (NR = 2), or after NRUN = 4 periods above VREF | row regulation at VIN 1.3 V, regulation_mismatch; M4 load walk | S5: regulation at VIN 1.3 V 8.8 mV (fast_hot), 14.5 mV (tt), 38.6 mV (slow_cold); regulation_mismatch at 1.3 V 21.7, 33.6, 45.7, 26.1, 12.0 mV (samples 1 to 5); M4: worst level 72.3 mV (slow_cold 1.3 V), 43.3 mV (tt 1.2 V), 56.1 mV (ff -40 C 1.3 V), 8.9 to 12.3 mV at the other six cases | open: slow_cold 1.3 V and four mismatch samples miss (R-1) |
| R-3 whole-IP runs stop on "timestep too small" | cause found on the stopped decks: trap grows its step across a CLK edge and the comparators' clock cascade, or across a regeneration, and that Newton solve never recovers; fixed in the stimulus: CLK as a PWL with a breakpoint every 0.25 ns through each edge and the 3 ns decision window, the same waveform (doc/failures/ip_timestep_newton.md); iq moves by -0.3 % | hand runs R3-A to R3-E of the five decks that stopped in S4, iq both ways, the fs crossing; S5 | S4: 5 of 31 whole-IP runs stopped; R3-E: all five, iq and the fs crossing ran to their ends (iq 3.299 uA with the pulse, 3.290 with the breakpoints); S5: none of the 27 whole-IP runs stopped; the set/reset-exclusive comparator output stage tried alongside made the runs stop sooner, not taken | closed |
| R-4 model and transistors disagree after the step at fast_hot | not yet: the model bench and the transistor ten-phase sweep are not built | M4 step record; S5 step | M4: fast_hot 1.3 V recovery up to 2.85 us at 2 of 10 phases; S5 (one phase): recovery 2.21 us at fast_hot (over the 2 us limit), 0.72 us at tt | open (pending model_bench, step_phase_sweep) |
| R-5 23 parameters, eight options off | one rule set with eight parameters, all used; tests/test_ctrl_params.py checks each is read and passed; rounds 1 to 4 in one failure note (doc/failures/ctrl_rounds_1_to_4.md); state diagram and equations in doc/controller.md | tests/test_ctrl_params.py (make check); Verilator -Wall | 8 parameters, no option switch; lint clean | closed |
| R-6 step placement misses at tt | the step is placed from VOUT at the target instant of a first pass (benches/step.sp), so the limit cycle's own phase is included | rows droop_phase_low and droop_phase_high, S5 | S5: 30.5 / 31.7 / 36.6 ns after the rising edge (tt / slow_cold / fast_hot), rows 20..40 ns | closed |
| R-7 logic power dwarfs the analog Iq | not yet: power from a steady-state VCD and clock gating are not built | flow bench, S5 | logic_power_uw 103 uW (the flow's default activity) against the 10 uW budget | open |
| R-8 start-up into 1 mA at slow_cold near its limit, ends in the cycle | the bracket search (start-up is the droop search from code 0) | row startup_1ma, S5; M4 start-up record | S5: 4.90 us (limit 10; S4 stopped at 6.66 us, R-3); M4: 4.34 us; the steady-state searching at other loads is R-1 | closed |
| R-9 a bracket widened only by crossings loses a moving load | each search opens its own bracket at [0, 255] with its entry code as one bound; a bound is dropped by persistence or by a crossing that contradicts it; crossings credited to min or max of the two codes that could have caused them | M4 record "second" (a second step 200, 300, 500 ns inside a search, up and down, nine cases) | the load found again in 17 of 18 case-directions (final mean within 4.1 mV; VOUT 609 mV to 1.15 V); ff -40 C 1.3 V upward still searching at the end (-16.7 mV) | open at that one case |
| R-10 the bracket logic does not fit 4 ns | the next state is formed for each (up, droop) pair from registered state; the captured decisions drive a 4:1 select | flow bench (slack_slow, slack_fast), S5 | slack_slow +0.271 ns, slack_fast +0.114 ns, route violations 0 (S5; +0.288 / +0.122 ns in S4, before the routing settings of doc/failures/flow_route_time.md) | closed |
| R-11 the clock alone exceeds 10 uW | not yet: clock gates, a smaller clock tree, power from activity | flow bench | as R-7 | open |
| R-12 the CI budget does not add up | the array deck skips its VOUT sweeps in a mismatch sample; the CLK breakpoints (R-3) end the Newton failures that cost time before each stop; the whole-IP benches see array_core less its 69 shorted dummies; the whole-IP decks' maximum step back to 2 ns; the flow's tracks and global routing set for the kit's pin grid (doc/failures/ip_run_time.md, flow_route_time.md) | run folders of the fresh-clone CI, S5 | S5: .ci/run 20.6 minutes on 8 cores, simulations 145 core-minutes (table below); S4: 78 minutes, about 387 | closed: within 30 minutes and 180 core-minutes; on 2 cores the simulations alone would take about 73 minutes, within CI's 120 |
| R-13 capacitance-only extraction cannot see strap resistance | straps drawn on Metal4 (VOUT, 1.725 um) and Metal5 (VIN, 2.39 um), fed from both sides; the calculation from the drawn widths and the kit's sheet resistance (layout/strap_ir.py, tested) in doc/blocks/array_core.md | layout/strap_ir.py; array_core.toml in S5; S5 dnl on the extracted layout | IR part of the DNL +0.0039 LSB at 127 -> 128, at most 0.0077 LSB at the high sheet resistance (budget 0.05); extracted DNL worst 0.177 LSB over 60 runs (signoff/array_core.toml, S5) and 0.186 LSB (signoff/elbow_rail.toml, S5) | closed |

## CI time (DR-9, R-12)

Run S5: `.ci/run` on a fresh clone of commit 3e87603, with an empty HOME and shared/ beside it, on
this 8-core machine with nothing else running, 22 Dec 2026 17:27:02 to 17:47:39 UTC: exit 0, **20.6
minutes**; 105 tests passed, 1 listed miss (xfail); `signoff run signoff/array_core.toml` SIGNOFF
PASS; `signoff run signoff/elbow_rail.toml` SIGNOFF OPEN (everything that failed is on
signoff/pending; no whole-IP run stopped). Simulation time from the run folders (each run.sp to its
last run.log write, one ngspice thread a run, eight runs sharing the cores):

| configuration, bench | runs | core-minutes | minutes a run |
|---|---|---|---|
| elbow_rail, loadreg | 16 | 89.5 | 4.9 to 6.0 |
| elbow_rail, step | 3 | 16.1 | 5.1 to 5.6 |
| elbow_rail, startup | 4 | 15.4 | 3.6 to 4.1 |
| elbow_rail, enable | 3 | 8.4 | 2.7 to 2.9 |
| elbow_rail, iq | 1 | 3.0 | 3.0 |
| elbow_rail, array (extracted) | 61 | 5.3 | 0.07 to 0.15 |
| elbow_rail, comp | 3 | 0.6 | 0.2 |
| elbow_rail, fault comp_clkd_stage_short (comp bench) | 3 | 0.5 | 0.2 |
| array_core, array (extracted, 60 DNL seeds) | 60 | 6.6 | 0.08 to 0.21 |
| all | | **145.4** | |

The flow bench (OpenROAD, not a simulation) ran beside the simulations in about 3 minutes on one
core (doc/failures/flow_route_time.md). Against the plan's 30 minutes and 180 core-minutes: met; on
a 2-core machine the simulations alone would take about 73 minutes, within CI's 120.

What changed since S4 (78 minutes, about 387 core-minutes, commit c351b5e): the CLK breakpoints of
R-3 (the Newton failures before each stop, and the near-stops of runs that ended, had cost about
half of every whole-IP run); array_core less its shorted dummies for the whole-IP benches (13 %); the
maximum step back to 2 ns (5 to 15 %); the flow from 18.7 to 3.0 minutes on one core. An earlier
sign-off run of commit dcbc24f inside the same .ci/run (1 ns maximum step) took 26.2 minutes with
186.5 core-minutes (loadreg 117.6), over the budget, which is why the maximum step was changed
(doc/failures/ip_run_time.md).
