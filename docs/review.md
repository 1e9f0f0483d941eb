# elbow-rail: review table

The findings of the design review of the plan (DR-1 to DR-10), of its second review (cases 1 to
3), of the review of the first landing (R-1 to R-8) and of the revised plan (R-9 to R-13), each
with the test or run that shows it, the figure that run gave and whether it is closed. A finding
is closed only where its run was made and met at every corner the finding names; "open" says what
is missing. Figures name their run and their source (model, schematic or extracted layout).

Runs named below:
- **S4**: `signoff run signoff/elbow_rail.toml` at commit ceba419: the comparators from their
  schematics, array_core from its **extracted** layout (capacitance only), the controller of the
  bracket search through d_cosim; all three corners; mismatch seeds as the rows ask. Started
  03:45 UTC; its simulations ran until about 04:31 and the flow after them. Each figure is in its run
  folder's post.log; docs/datasheet_figures.md holds them all.
- **L2**: `signoff run signoff/array_core.toml` at commit 4fa4566 (the drawn array alone: DRC, LVS,
  extraction, 20 DNL seeds at each corner on the extracted netlist): SIGNOFF PASS
  (docs/blocks/array_core.md).
- **M4**: the loop model, `python3 model/run.py limit step startup loadreg second bench --cross
  --phases 10` on the RTL of commit 81d6d9e, from the **model**; tables in docs/controller.md.
- **H**: hand reruns of stopped whole-IP decks and the crossings (schematic), named in
  docs/failures/ip_timestep_newton.md and docs/crossings.md.
- **S3**: the previous landing's sign-off run (commit 6f11cd8, schematic, the controller before the
  bracket search), kept where a figure of it is compared.

## Design review of the plan

| finding | test or run | figure | status |
|---|---|---|---|
| DR-1 track loop under-damped; limit cycle fails ripple | startup.ripple_mv (row ripple) in S4; controller clocked by CLKU (row update_by); M4's limit record over 50 uA..1 mA | S4: ripple at 0.5 mA 5.35 mV (tt), 5.05 mV (fast_hot), slow_cold no figure (run stopped, R-3); CLKU 7.85 / 10.25 / 13.50 ns (fast_hot / tt / slow_cold); M4: 2.6 / 1.6 / 4.4 mV at 0.5 mA at each corner's own supply; searches and over 10 mV at 9 of 54 (case, load) points, and at every loadreg level on transistors (R-1) | open: slow_cold unmeasured; steady-state searches (R-1) |
| DR-2 search double-steps and rings | step.undershoot_mv, step.recovery_us, startup overshoot in S4 | S4: undershoot 123.1 / 134.2 / 127.2 mV, recovery 0.72 / 1.98 / 2.21 us (tt / slow_cold / fast_hot); start-up overshoot 19.7 mV (tt), 10.1 mV (fast_hot) | open: recovery 2.21 us at fast_hot (limit 2); M4: over 2 us at 1 to 4 of 10 phases at five cases |
| DR-3 no downward path after a release | loadreg levels after 1 mA and the step's release in S4 | S4: regulation's worst level 4.7 to 14.5 mV at the five cases that ran (slow_cold 1.3 V stopped); release overshoot 74.9 / 115.0 / 109.2 mV, back in 1.42 / 2.32 / 1.96 us (tt / slow_cold / fast_hot) | open: slow_cold 1.3 V unmeasured; the release still goes through searches (R-1) |
| DR-4 ideal sink drives VOUT negative while the array is off | tanh load in every whole-IP deck; VOUT at t = 0, minimum and peak printed (S4) | S4: VOUT minimum -0.40 to +0.90 mV over every whole-IP run that ran; EN toggled under 1 mA: not built | open: the make target for EN toggled under 1 mA (pending en_toggle_1ma) |
| DR-5 a flat-LSB model cannot agree | array bench sweeps VOUT 0.6..1.1 V at a few codes at nominal (array_iv); the model takes I(code, VIN - VOUT) fitted per corner and supply; model bench | no CI figure: the model bench is not built  | open (pending model_bench) |
| DR-6 undershoot depends on the step's phase | step deck places the step from VOUT at the target instant of a first pass (R-6); droop_phase rows in S4; ten phases in M4 | S4: crossing 30.5 / 31.6 / 36.6 ns after the edge (tt / slow_cold / fast_hot; rows ask 20..40); M4: worst of ten phases 71 to 156 mV | placement closed at every corner; the transistor ten-phase sweep is not built (pending step_phase_sweep) |
| DR-7 kickback becomes offset | comp bench: offset with 10 kohm against 0 ohm, same sample (row kickback), every corner; regulation_mismatch | S4: kick shift 0.75 mV at all three corners (limit 2); offset sigma 4.74 mV (20 seeds, tt, comp bench, S3); regulation_mismatch at VIN 1.3 V 12.5 to 55.8 mV | kick closed; regulation_mismatch open (R-1) |
| DR-8 DNL budget over its limit | array bench, 20 seeds at tt, slow_cold, fast_hot (row dnl) on the extracted layout, in S4 and in L2 | S4 and L2: worst 0.177 LSB over 60 extracted runs (limit 0.5); unit sigma(I)/I 0.50 % (docs/blocks/array_core.md) | closed on the extracted layout |
| DR-9 CI would overrun 30 minutes | S4's run folders (minutes from each run.sp to its last run.log write); CI on a fresh clone | S4: whole-IP runs 5.8 to 16.0 min each with eight sharing the cores (S3: 3.8 to 6.1), 329 core-minutes of simulation in its run folders (loadreg 209), plus about 13 in array_core.toml (L2); the simulations ran 46 min wall and the flow after them; the fresh-clone CI time is in the table "CI time" below | open (pending ci_time) |
| DR-10 droop window margin thin | startup.ss_searches (row ss_no_search) in S4; loadreg searches rows; M4's record with 3-sigma offsets | S4: 0 searches in the last 4 us at 0.5 mA at tt and fast_hot, slow_cold no figure; searches in every loadreg level (R-1); M4: searches at most offset points | open |

## Second review of the plan (cases from reading the plan)

| case | what was done | test or run | figure | status |
|---|---|---|---|---|
| 1. search holds the code while DROOP is set: start-up into 1 mA sticks below 0.87 V | bounded wait: while DROOP stays set the code is raised again every W_HOLD = 16 periods at start-up and every 2 periods after a droop, up to 255 | row startup_1ma (startup bench, slow_cold, 1 mA) | S3: 9.36 us (limit 10); S4: no figure, the run stops at 6.66 us (R-3); M4: 4.34 us | fixed in S3; open in S4 for lack of a figure |
| 2. EN low stops the controller's only clock, array stays on | CLKD and CLKU keep running; the controller's synchronised enable cmp_en gates only the StrongARM core's clock, after the CLKD tap (new sa_comp port EN); EN low gives code 0 | rows disabled_code and disabled_clkd (enable bench: regulate at 0.5 mA, EN low, load to 50 uA, EN high) | code 0 and 20 CLKD edges in 2 us at every corner, S4 | fixed |
| 3. CLKD leaves no time for the logic; wrong codes latched | UP and DROOP captured in one flop each on CLKD; code and state updated on CLKU, a later tap of the comparator's chain; the flow constrains both paths (clk_upd 4 ns after clk_cap, UP/DROOP steady 1 ns before CLKD) | rows capture_margin, update_window, update_by (comp bench); flow rows slack_slow and slack_fast | S4: CLKD 1.70 ns after the slowest 1 mV decision (fast_hot); CLKU - CLKD 4.83..8.34 ns; slack +0.288 / +0.122 ns | fixed at the three corners; at the crossings CLKU - CLKD is 3.92 ns at ff / -40 C / 1.3 V and CLKU 17.51 ns at ss / 105 C / 1.1 V (docs/crossings.md; pending) |

## Review of the first landing and of the revised plan (R-1 to R-13)

| finding | what was done | test or run | figure | status |
|---|---|---|---|---|
| R-1 the search cycles in steady state at mid loads | the search keeps a bracket [lo, hi] credited from crossings, each search opening its own (docs/controller.md); rows loadreg_no_search, loadreg_no_search_mismatch, loadreg_ripple, loadreg_ripple_mismatch judge the last half of every loadreg level on transistors | M4 limit record (54 nominal points); S4 loadreg at every corner, VIN and sample | M4: searches and over 10 mV at 9 of 54 points (97 to 151 mV at 250 uA, VIN 1.3 V); S4: searches in the last half of the worst loadreg level 7 to 10 at every nominal case that ran and 6 to 11 in every sample, ripple there 55 to 128 mV p-p (limits 0 and 10 mV) | open after six recorded rounds (docs/failures/ctrl_rounds_1_to_4.md, ctrl_bracket_first_cut.md, ctrl_charge_balance_landing.md): searches go on while VOUT hovers near VREF; round 6's landing at the mean code between VREF crossings leaves 1 of 54 limit points searching (model) but lands up to 10 codes off after a large excursion (the unit current falls with VDS), worsening the regulation row's levels, so not kept; analysis in round 6's note: the 100 uA level after 500 uA cannot hold 10 mV p-p in its last half with two comparators and a pull-up array (the excess drains at 100 uA) |
| R-2 regulation at VIN 1.3 V misses | the bracket search; the release starts when the track moves below lo with VOUT above VREF (NR = 2), or after NRUN = 4 periods above VREF | row regulation at VIN 1.3 V, regulation_mismatch; M4 load walk | S4: regulation at VIN 1.3 V 8.8 mV (fast_hot), 14.5 mV (tt), slow_cold no figure (stopped); regulation_mismatch at 1.3 V 12.5, 40.1, 22.5, 55.8 mV (samples 1, 2, 3, 5; sample 4 stopped); M4: worst level 72.3 mV (slow_cold 1.3 V), 43.3 mV (tt 1.2 V), 56.1 mV (ff -40 C 1.3 V), 8.9 to 12.3 mV at the other six cases | open: nominal met where measured; mismatch samples miss (R-1) |
| R-3 whole-IP runs stop on "timestep too small" | cause narrowed: one Newton failure at a high-gain point (a comparator regenerating from a sub-millivolt input, or CLK through the first clock inverters) that no smaller step recovers; options and comparator changes tried (docs/failures/ip_timestep_newton.md) | hand reruns of the decks that stopped (C-runs); S4 | S4: 5 of 31 whole-IP runs stopped (startup slow_cold at 11.11 us, startup_1ma at 6.66 us, loadreg slow_cold 1.3 V at 5.56 us, loadreg sample 4 at 1.1 V at 11.36 us and at 1.3 V at 3.66 us); reltol 1e-4 ran five decks that stop at 1e-3 but stopped iq at fast_hot and costs 1.6 to 1.9 times the run time | open (pending ip_timestep_stops) |
| R-4 model and transistors disagree after the step at fast_hot | not yet: the model bench and the transistor ten-phase sweep are not built | M4 step record; S4 step | M4: fast_hot 1.3 V recovery up to 2.85 us at 2 of 10 phases; S4 (one phase): recovery 2.21 us at fast_hot (over the 2 us limit), 0.72 us at tt | open (pending model_bench, step_phase_sweep) |
| R-5 23 parameters, eight options off | one rule set with eight parameters, all used; tests/test_ctrl_params.py checks each is read and passed; rounds 1 to 4 in one failure note (docs/failures/ctrl_rounds_1_to_4.md); state diagram and equations in docs/controller.md | tests/test_ctrl_params.py (make check); Verilator -Wall | 8 parameters, no option switch; lint clean | closed |
| R-6 step placement misses at tt | the step is placed from VOUT at the target instant of a first pass (benches/step.sp), so the limit cycle's own phase is included | rows droop_phase_low and droop_phase_high, S4 | S4: 30.5 / 31.6 / 36.6 ns after the rising edge (tt / slow_cold / fast_hot), rows 20..40 ns | closed |
| R-7 logic power dwarfs the analog Iq | not yet: power from a steady-state VCD and clock gating are not built | flow bench, S4 | logic_power_uw 102 uW (the flow's default activity) against the 10 uW budget | open |
| R-8 start-up into 1 mA at slow_cold near its limit, ends in the cycle | the bracket search (start-up is the droop search from code 0) | row startup_1ma, S4; M4 start-up record | S4: no figure, the run stops at 6.66 us (R-3); M4: 4.34 us | open for lack of a figure |
| R-9 a bracket widened only by crossings loses a moving load | each search opens its own bracket at [0, 255] with its entry code as one bound; a bound is dropped by persistence or by a crossing that contradicts it; crossings credited to min or max of the two codes that could have caused them | M4 record "second" (a second step 200, 300, 500 ns inside a search, up and down, nine cases) | the load found again in 17 of 18 case-directions (final mean within 4.1 mV; VOUT 609 mV to 1.15 V); ff -40 C 1.3 V upward still searching at the end (-16.7 mV) | open at that one case |
| R-10 the bracket logic does not fit 4 ns | the next state is formed for each (up, droop) pair from registered state; the captured decisions drive a 4:1 select | flow bench (slack_slow, slack_fast), S4 | slack_slow +0.288 ns, slack_fast +0.122 ns, route violations 0 (S4); a separate run of the flow on the same RTL (docs/controller.md, Flow): +0.288 / +0.122 ns | closed |
| R-11 the clock alone exceeds 10 uW | not yet: clock gates, a smaller clock tree, power from activity | flow bench | as R-7 | open |
| R-12 the CI budget does not add up | the array deck skips its VOUT sweeps in a mismatch sample; measured times below | S4 run folders; CI on a fresh clone | array sample runs 11.6 s against 13.9 s with the sweeps (L2); S4's simulations 329 core-minutes (loadreg 209), over the 180 budget, whole-IP runs about twice S3's (extracted array and the new controller's searching) | open: over the 180 core-minutes and 30 minutes (pending ci_time) |
| R-13 capacitance-only extraction cannot see strap resistance | straps drawn on Metal4 (VOUT, 1.725 um) and Metal5 (VIN, 2.39 um), fed from both sides; the calculation from the drawn widths and the kit's sheet resistance (layout/strap_ir.py, tested) in docs/blocks/array_core.md | layout/strap_ir.py; array_core.toml run L2; S4 dnl on the extracted layout | IR part of the DNL +0.0039 LSB at 127 -> 128, at most 0.0077 LSB at the high sheet resistance (budget 0.05); extracted DNL worst 0.177 LSB over 60 runs (S4, L2) | closed |

## CI time (DR-9, R-12)

`.ci/run` on a fresh clone of commit c351b5e (the design and pending list of this landing; later
commits change documents and the wording of pending reasons only), with an empty HOME and shared/
beside it, on this 8-core machine, 22 Dec 2026 04:34 to 05:52 UTC: exit 0; 97 tests passed, 1
listed miss (xfail); `signoff run signoff/array_core.toml` SIGNOFF PASS; `signoff run
signoff/elbow_rail.toml` SIGNOFF OPEN (everything that failed is on signoff/pending). Wall time
78 minutes, with two hand runs (one ngspice, one loop-model job) beside it for part of that time.
Simulation time from the run folders (each run.sp to its last run.log write, one thread a run):

| configuration, bench | runs | core-minutes |
|---|---|---|
| elbow_rail, loadreg | 16 | 244.5 |
| elbow_rail, step | 3 | 42.0 |
| elbow_rail, startup | 4 | 41.1 |
| elbow_rail, enable | 3 | 22.9 |
| elbow_rail, iq | 1 | 7.4 |
| elbow_rail, array (extracted) | 61 | 13.6 |
| elbow_rail, comp | 3 | 1.3 |
| array_core, array (extracted, 60 DNL seeds) | 60 | 14.3 |
| all | | about 387 |

The flow bench (OpenROAD, not a simulation) ran 05:17 to 05:52 beside and after the simulations.
Against the plan's 30 minutes and 180 core-minutes this misses by more than two: on a 2-core
machine these simulations alone would take over three hours, past CI's 120 minutes. Open, in
signoff/pending (ci_time); the first cause to remove is the steady-state searching of R-1.
