Design review
=============

The plan of elbow-rail and each landing were reviewed by working concrete cases through them:
headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time
of the longest runs. Each finding below is kept with its failing case, its severity, the fix or the
reason for none, the test or run that covers it, the figure that run gave and its status.

A finding is closed only where its run was made and met at every corner that the finding names.
Figures name their run (see `Runs named`_) and their source, which is the model, the schematic or the
extracted layout. A finding is serious where a binding row or a project row would fail, or could be
signed off on a false figure, and minor where it costs time, margin or clarity. A note records a
measured option that was not adopted.

The controller was rebuilt on the loop model (Architecture, "controller"), mended on the
transistors' load walk (rule set T5; every set tried in doc/failures/ctrl_rebuild_rule_sets.md) and
mended again on the step at the crossings of the corners: rule set W12 (doc/controller.md;
doc/failures/ctrl_step_landing_high.md). Its figures come from run S9 on transistors and from the
model matrix (steady state at six loads and every case with offsets, the settled load walk at ten
clock phases, the step at ten phases, start-up at 0.5 and 1 mA, a second step inside a search, and
start-up into 50 uA with offsets), marked model.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 20 17 20 10

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - figure
     - status
   * - DR-1
     - Track loop under-damped. Startup bench at fast_hot, 0.5 mA: 14 to 31 mV p-p, and 30 to
       70 mV at 50 to 250 uA, reaching the droop window.
     - serious
     - Controller clocked by CLKD and CLKU, within 20 ns of the sampling edge. The track adds a
       proportional kick at each reversal.
     - Row ripple (startup.ripple_mv) and row update_by in S5. M4 limit record over 50 uA to 1 mA.
     - S6: ripple at 0.5 mA 5.36 / 2.78 / 5.05 mV (tt / slow_cold / fast_hot), CLKU 10.25 /
       13.50 / 7.85 ns. Model (T5): limit record 0 of 54 nominal points fail.
     - Closed at 0.5 mA at every corner. The steady state at other loads is R-1.
   * - DR-2
     - The search double-steps and rings. Step at tt and fast_hot: code 7, 71, 135, overshoot
       +110 to +400 mV, recovery over 2 us.
     - serious
     - The search is a state machine started by DROOP. It holds while DROOP is set and narrows
       with UP after it. Rules chosen on the loop model at every corner and ten phases.
     - Rows undershoot and recovery (step bench), start-up overshoot. The model's step at ten
       phases.
     - S6: undershoot 65.8 / 84.3 / 62.3 mV, recovery 0.49 / 0.68 / 0.42 us, start-up
       overshoot 8.6 / 4.4 / 11.5 mV. Model (T5): 0 of 90 phases over 120 mV or 2 us. The
       transistor sweep at ten phases: doc/records.md.
     - Closed.
   * - DR-3
     - No downward path. 500 to 50 uA at fast_hot leaves VOUT near 1.28 V for microseconds.
     - serious
     - A release search started by a run of equal UP decisions. The load walk steps up and back
       down, so the regulation rows judge the release.
     - The settled walk's 100 uA and 50 uA levels after 1 mA (rows regulation and loadreg_*), at
       every corner, VIN and sample.
     - S6 (settled walk): worst level mean 0.86 to 4.06 mV at the six cases, 0.66 to 9.26 mV
       in the ten samples.
     - Closed for the mean. The settled levels' searches and ripple are R-1.
   * - DR-4
     - The bench's ideal sink drives VOUT to about -8 V (-0.45 V with uic) while the array is off.
     - serious
     - The sink is I_load(t) tanh(VOUT / 0.1 V). Every whole-IP deck prints VOUT at t = 0, its
       minimum and its peak.
     - Every whole-IP run of S5. EN toggled under 1 mA as a make target.
     - S6: VOUT minimum -0.012 to +1.2 mV over the 27 whole-IP runs. `make en-toggle`
       (doc/records.md).
     - Closed.
   * - DR-5
     - A flat-LSB model overstates the slow_cold undershoot by 34 to 80 %.
     - serious
     - The array bench sweeps VOUT 0.6 to 1.1 V at a few codes, and the model uses I(code,
       VIN - VOUT) for each corner and supply.
     - The model bench (row model_agreement), its parameters from the array and comparator
       benches at each corner.
     - S6: 0.47 / 0.20 / 0.45 % (doc/failures/model_bench_limit_cycle_state.md).
     - Closed.
   * - DR-6
     - The undershoot depends on the step's clock phase (55 to 100 mV), and a model a few ns off
       differs by 45 to 80 %.
     - serious
     - The step is placed so that VOUT crosses VDROOP 20 to 40 ns after a rising edge. A ten-phase
       sweep is a make target.
     - Rows droop_phase_low and droop_phase_high in S5. M4 at ten phases.
     - S6: crossing 32.5 / 31.8 / 33.2 ns after the edge. Model (T5): worst of ten phases 72 to
       103 mV. `make step-sweep` on transistors beside the model (doc/records.md).
     - Closed.
   * - DR-7
     - Kickback becomes offset. With VREF through 10 kohm the pair's gate charge moves VREF 7 to
       9 mV at decision time.
     - serious
     - The same kit resistor and MIM capacitor on the VOUT input, so the kick is common-mode.
     - Row kickback (comp bench, every corner). Row regulation_mismatch.
     - S6: kick shift 0.75 mV at all three corners. Offset sigma 4.74 mV (20 seeds, tt, S3).
       regulation_mismatch 0.66 to 9.26 mV.
     - Closed.
   * - DR-8
     - The DNL budget summed to 0.53 LSB (3 sigma random 0.48 and systematic 0.05).
     - serious
     - Unit sized for sigma(I)/I at most 0.75 % at the worst corner.
     - Row dnl, 20 seeds at each corner on the extracted layout, in S5 (both configurations).
     - S5: worst 0.177 LSB over 60 runs (signoff/array_core.toml) and 0.186 LSB over 60
       (signoff/elbow_rail.toml). Unit sigma(I)/I 0.50 %.
     - Closed on the extracted layout.
   * - DR-9
     - CI would overrun 30 minutes: about 230 core-minutes with loadreg at 30 us.
     - minor
     - A shorter loadreg, a 20 s array bench, circuit faults on one-run rows, and the measured
       run times kept (see `CI time`_).
     - Run folders of the fresh-clone CI.
     - S5: 20.6 minutes on 8 cores, 145 core-minutes of simulation. S6: 30.7 minutes, about
       212 core-minutes. S8: 24.0 minutes, 156.8 core-minutes. S9: 31.9 minutes, 199.1
       core-minutes.
     - Open again at S9 (pending ci_time; see `CI time`_).
   * - DR-10
     - The droop window's margin is thin. Offsets at 3 sigma leave 9 mV before the ripple, and
       false searches follow.
     - serious
     - Ripple held to 5 mV. The model's record prints VOUT's minimum against VDROOP with 3 sigma
       offsets.
     - Row ss_no_search in S5. Rows loadreg_no_search on the settled walk. The model matrix
       with offsets.
     - S6: no search in the last 4 us at 0.5 mA at every corner; the settled walk: R-1. Model
       (T5): 2 of 216 offset-pair points fail (a droop cycle at VIN 1.3 V), VOUT's minimum at
       least 24.6 mV above VDROOP at the nominal points.
     - Open with R-1.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 20 17 20 10

   * - case
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - figure
     - status
   * - 1
     - The search holds the code while DROOP is set, so start-up into 1 mA sticks below 0.87 V.
     - serious
     - A bounded wait. While DROOP stays set the code is raised again every 16 periods at
       start-up and every 2 periods after a droop, up to 255.
     - Row startup_1ma (startup bench, slow_cold, 1 mA).
     - S3: 9.36 us. S5: 4.90 us. S6: 4.11 us.
     - Closed.
   * - 2
     - EN low stops the controller's only clock and leaves the array on.
     - serious
     - CLKD and CLKU keep running. The synchronised enable gates only the StrongARM clock after
       the CLKD tap, and EN low gives code 0.
     - Rows disabled_code and disabled_clkd (enable bench).
     - S6: code 0 and 20 CLKD edges in 2 us at every corner.
     - Closed.
   * - 3
     - CLKD leaves the logic no time, and wrong codes are latched.
     - serious
     - UP and DROOP captured on CLKD, code and state updated on CLKU, a later tap. The flow
       constrains both paths.
     - Rows capture_margin, update_window, update_by (comp bench). Rows slack_slow and
       slack_fast.
     - S6: CLKD 1.70 ns after the slowest 1 mV decision, CLKU - CLKD 4.83 to 8.34 ns, slack
       +0.178 / +0.126 ns.
     - Closed at the three corners. At the crossings CLKU - CLKD is 3.92 ns (ff, -40 C, 1.3 V)
       and CLKU comes at 17.51 ns (ss, 105 C, 1.1 V), both pending (doc/crossings.md).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 20 17 20 10

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - figure
     - status
   * - R-1
     - The search cycles in steady state at mid loads. Model at 250 uA: 60 to 175 mV p-p at every
       corner and VIN. Transistors: every loadreg level.
     - serious
     - The bracket search of the second landing did not end it. The controller is rebuilt on the
       model matrix (R-17).
     - The model matrix. Rows loadreg_no_search, loadreg_ripple and their mismatch rows on the
       settled walk.
     - S6 (settled walk): no search and 4.2 to 7.8 mV p-p at four cases; fast_hot 1.1 V 2
       searches and 12.2 mV, slow_cold 1.3 V 10.1 mV; searches in 6 of 10 samples (up to 2),
       11.1 and 13.9 mV in 2; S8 the same nominal figures, searches in 3 of 10 samples and
       11.1 mV in 1. Model (T5): walk 45 of 630 levels fail. S9 (W12): the same nominal
       misses (the other four cases 4.8 to 7.8 mV); searches in 3 of 10 samples (up to 4),
       20.0 mV at 1 mA in sample 3 and 11.1 mV in 1 more. Model (W12): walk 110 of 1050.
     - Open (pending loadreg rows, three sets on transistors: R8mwd, T5, T7).
   * - R-2
     - Regulation at VIN 1.3 V misses: 33.0 mV (tt), 27.0 mV (fast_hot), 53.0 mV (slow_cold, a
       hand run).
     - serious
     - A release recognised from the comparator history, in the rebuilt controller.
     - Rows regulation and regulation_mismatch on the settled walk. The model's settled walk.
     - S6 at VIN 1.3 V: 0.92 / 1.54 / 0.87 mV (tt / slow_cold / fast_hot), samples 0.66 to
       8.34 mV. Model (T5): every settled level within 13.2 mV.
     - Closed.
   * - R-3
     - Whole-IP runs stop on "timestep too small" (5 of 28 in CI).
     - serious
     - CLK as a PWL with a breakpoint every 0.25 ns through each edge and the 3 ns decision
       window, the same waveform (doc/failures/ip_timestep_newton.md).
     - Hand runs R3-A to R3-E. S5.
     - S5: none of the 27 whole-IP runs stopped. iq moves by -0.3 %.
     - Closed.
   * - R-4
     - The model and the transistors disagree after the step at fast_hot.
     - serious
     - The rebuilt controller, then the model bench and the transistor ten-phase sweep at the same
       phases.
     - Row model_agreement. The step sweep on transistors (make target).
     - S6: model_agreement 0.20 to 0.47 %, recovery 0.42 us at fast_hot. The sweep:
       doc/records.md.
     - Closed.
   * - R-5
     - The controller carries 23 parameters, eight of them options that are off.
     - minor
     - One rule set whose parameters are all used.
     - tests/test_ctrl_params.py. Verilator -Wall.
     - T5: six constants, each in use (tests/test_ctrl_params.py), lint clean.
     - Closed.
   * - R-6
     - The step's placement misses at tt (17.6 ns after the edge).
     - minor
     - The step is placed from VOUT at the target instant of a first pass.
     - Rows droop_phase_low and droop_phase_high in S5.
     - S5: 30.5 / 31.7 / 36.6 ns.
     - Closed.
   * - R-7
     - The logic's power (52.6 uW at the flow's default activity) dwarfs the 3.0 uA analog Iq.
     - serious
     - Power from the activity of steady regulation, and little toggling in steady state. Budget
       10 uW.
     - Flow bench (logic_power_uw).
     - S6: 37.8 uW from the activity of steady regulation at 50 uA (4.99 mW at the default
       activity).
     - Open (pending logic_power_budget, R-18).
   * - R-8
     - Start-up into 1 mA at slow_cold takes 9.36 of 10 us and ends in the R-1 cycle.
     - minor
     - R-1.
     - Row startup_1ma. M4 start-up record.
     - S5: 4.90 us. M4: 4.34 us.
     - Closed. The cycle at other loads is R-1.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 20 17 20 10

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - figure
     - status
   * - R-9
     - A bracket that only crossings can widen loses a load that moves during a search. VOUT
       settles near 0.17 V.
     - serious
     - Each search opens its own bracket. A bound is dropped by persistence or by a crossing that
       contradicts it.
     - The model's second step inside a search, both directions, every case.
     - Model (T5): the second step's load found again in 54 of 54 cases.
     - Closed on the model.
   * - R-10
     - The bracket logic does not fit the 4 ns between CLKD and CLKU (slack about -1 ns).
     - serious
     - The next state is formed for each (up, droop) pair from registered state, and the decisions
       drive a 4:1 select.
     - Rows slack_slow and slack_fast, route.
     - S6: +0.178 / +0.126 ns, no route violation (43 flops).
     - Closed.
   * - R-11
     - The clock alone takes 25.7 uW, over the 10 uW logic budget.
     - serious
     - Clock gates on registers that hold, smaller clock-tree buffers, power from a steady-state
       VCD.
     - Flow bench (logic_power_uw).
     - S6: 37.8 uW; three clock gates, clock trees of sg13g2_buf_1.
     - Open (pending logic_power_budget).
   * - R-12
     - The CI budget does not add up: 55 to 84 core-minutes more, CI 31 to 37 minutes.
     - minor
     - No VOUT sweeps in a mismatch sample, the CLK breakpoints of R-3, array_core less its
       shorted dummies, a 2 ns maximum step, the flow's tracks on the kit's pitches.
     - Run folders of the fresh-clone CI.
     - S5: 20.6 minutes, 145 core-minutes.
     - Closed at S5. The settled walk's cost is R-23.
   * - R-13
     - Capacitance-only extraction cannot see the straps' resistance (0.009 LSB per ohm at 127 to
       128).
     - serious
     - Straps on Metal4 and Metal5 fed from both sides, with the IR calculation from the drawn
       widths (doc/blocks/array_core.md).
     - layout/strap_ir.py. Row dnl on the extracted layout in S5.
     - IR part +0.0040 LSB (0.0077 at the high sheet resistance, budget 0.05). DNL 0.177 and
       0.186 LSB.
     - Closed.

Review of the second landing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 20 17 20 10

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - figure
     - status
   * - R-14
     - 2.5 us levels judged over their last half fall inside the 2 us recovery allowance. The
       100 uA level after 500 uA cannot settle in time with any controller.
     - serious
     - Levels of 4 us, each judged over its last 1.5 us from 2.5 us after its step. The
       out-of-reach claim of loadreg_ripple is withdrawn.
     - Rows regulation, loadreg_no_search and loadreg_ripple (and their mismatch rows) on the
       settled walk, every corner, VIN and sample.
     - S6: every level judged from 2.5 us after its step; R-1 for what misses.
     - Closed for the bench. The rows' misses are R-1.
   * - R-15
     - A fixed 64-code jump overshoots. slow_cold 1.3 V at 250 uA: 150 mV p-p. Start-up into
       50 uA peaks at 1.02 V.
     - serious
     - Upward moves approach the load from below, and the start-up charges the 1 nF with no more
       than it needs.
     - Row startup_overshoot (50 mV, every corner). The model's start-up at every case.
     - S6: 8.6 / 4.4 / 11.5 mV. Model (T5): at most 42.5 mV at 0.5 and 1 mA; into 50 uA up to
       66 mV at VIN 1.3 V (light record; 75 mV on transistors at slow_cold 1.3 V, S6 loadreg).
     - Closed for the row (0.5 mA). The light-load overshoot is recorded, not bounded.
   * - R-16
     - Wrong successive decisions swing the code after a step. fast_hot recovery 2.21 us.
     - serious
     - At a crossing the code moves back by the excursion it caused.
     - The model's step at ten phases. Row recovery at every corner.
     - S6: 0.49 / 0.68 / 0.42 us. Model (T5): at most 1.75 us over 90 phases.
     - Closed.
   * - R-17
     - The steady-state searching is the controller's. Model settled walk: worst level 34.6 mV
       (slow_cold 1.3 V), 44.3 mV (ff, -40 C, 1.3 V).
     - serious
     - The controller is rebuilt on the model matrix before transistor runs.
     - The matrix's table for each rule set tried. The kept set's rows on transistors.
     - Model (T5): worst settled level 13.2 mV. S6: regulation met everywhere.
     - Closed for regulation; the settled levels' searches and ripple are R-1.
   * - R-18
     - The logic draws 26 times the analog current (103 uW against 3.3 uA).
     - serious
     - At most 45 flops, clock gates on registers that hold, power from steady regulation.
     - Flow bench (logic_power_uw) against 10 uW.
     - S6: 43 flops, 37.8 uW.
     - Open (pending logic_power_budget).
   * - R-19
     - The review table and the files' openings are not where and how the specification asks.
     - minor
     - This table in doc/design_review.rst. Each source file opens with a title line. The
       controller's page becomes a user guide, its rounds failure notes.
     - Reading (style is not checked in CI).
     - None.
     - Closed.

The rebuilt controller's plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 20 17 20 10

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - figure
     - status
   * - R-20
     - A hand-over 4 codes off fails at the largest LSB (18.5 uA) with the offsets at 3 sigma.
       Low reaches VDROOP, high starts a release.
     - serious
     - Hand-over within +1 / -2 codes at the largest LSB, or a later release with its cost
       budgeted. A release cuts to the highest code known to be below the load.
     - The model matrix prints every search's hand-over error.
     - Model (T5): -25.1 to +34.2 codes over 1,443 hand-overs; limit pairs 2 of 216 fail.
     - Open: the hand-overs are wider than +1 / -2 codes; their cost shows in R-1.
   * - R-21
     - A 3 us start-up cannot keep the overshoot within 50 mV (54 to 93 mV at VIN 1.3 V).
     - serious
     - A climb of about 30 uA a period at the largest LSB, 6.6 to 8.3 us to 1 mA.
     - The model's start-up at 0.5 and 1 mA, overshoot as pass or fail. Row startup_overshoot.
     - Model (T5): 0 of 18 fail, at most 5.03 us and 42.5 mV (a 4-code climb with a cut by its
       excess). S6: 2.46 to 3.15 us, 4.4 to 11.5 mV.
     - Closed.
   * - R-22
     - The recovery budget assumed a halving every period. About 1.5 us goes before settling.
     - serious
     - Recovery budgeted as sensing, refill, 2 periods a bit and settling. The model prints each
       part at each phase.
     - The model's step at ten phases, every case.
     - Model (T5): sensing at most 186 ns, refill 1,422 ns, search 2,198 ns, settling 1,172 ns
       (each the worst over 90 phases).
     - Closed.
   * - R-23
     - A start-up level judged 2.5 us after enable is still climbing, and CI reaches 191
       core-minutes.
     - minor
     - The walk 50 uA (6 us), 1 mA, 500 uA, 100 uA, 50 uA (4 us each), 22 us. The step deck
       loses its release, about 176 core-minutes.
     - The CI time table from the run folders.
     - S6: 30.7 minutes, about 212 core-minutes. S8: 24.0 minutes, 156.8 core-minutes. S9: 31.9
       minutes, 199.1 core-minutes.
     - Open again at S9 (pending ci_time; see `CI time`_).
   * - R-24
     - The CLKD bound of 20 ns contradicted CLKU at most 16 ns with 4 ns between them.
     - minor
     - CLKD at most 12 ns, as the rows already hold.
     - Rows capture_margin, update_window and update_by.
     - S6: CLKU 7.85 to 13.50 ns, CLKU - CLKD 4.83 to 8.34 ns.
     - Closed.
   * - R-25
     - The matrix never set the VREF comparator at its own 3 sigma (14.2 mV).
     - minor
     - A matrix case with the VREF comparator alone at +-14.2 mV. The controller's own mean
       error held to about 1 mV.
     - The model matrix.
     - Model (T5): 0 of 108 points fail.
     - Closed.
   * - R-26
     - Sampling on both CLK edges closes the transients that no rule set closed (model: worst
       settled level 5.0 mV, recovery 0.67 us, undershoot 83 mV).
     - note
     - Not adopted (R-27). The rules at 100 ns must buy back what the faster loop bought.
     - These figures in the controller's failure note.
     - As found.
     - Closed (not adopted).
   * - R-27
     - Both-edge sampling multiplies the whole-IP cost by about 2 where CI allows 1.025, and
       doubles the comparators' dynamic current (Iq 6.5 to 7.2 uA against the 6 uA stretch).
     - note
     - Not adopted. The rules are chosen at 100 ns, and the faster loop stays a recorded mode.
     - The model figures of R-26 in the controller's failure note.
     - As found.
     - Closed (not adopted).
   * - R-28
     - A release cuts a search that is still landing (set E4). VOUT falls through VDROOP and the
       cycle repeats.
     - serious
     - While a search is landing, a release cuts by a few codes, never by half.
     - The limit record with offsets in the model's score table.
     - Model (T5): 2 of 216 offset-pair points fail (a droop cycle at VIN 1.3 V).
     - Open with R-1.
   * - R-29
     - A fixed start-up cut is wrong at one end of the LSB range (set E7 starts in 9.92 us, set E6
       leaves 44.7 mV at the walk's first level).
     - serious
     - The cut follows the excess that the climb implies, or the code halves when DROOP first
       clears.
     - The model's start-up at 0.5 and 1 mA and the settled walk's first level, every case.
     - Model (T5): the cut c - 84^2 / c; start-up 0 of 18, walk's first level 0 of 90, light
       record 7 of 135.
     - Closed on the model; the light record's misses and S6's slow_cold 1.3 V first level are
       R-1.

Review of the third landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 20 17 20 10

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - figure
     - status
   * - R-30
     - Step recovery 2.31 us at ss, 105 C, VIN 1.1 V; 2.00 us at typical, later state.
     - serious
     - Set W12: landings after a droop.
     - recovery_ss_hot, recovery_tt_late; XS1.
     - S9: 1.02, 1.01, 0.64 us. XS1 worst 1.45 us.
     - Closed.

Review of the fourth landing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 20 17 20 10

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - figure
     - status
   * - R-31
     - array_core:drc:array_core/M5.e: each two rows' Metal5 VIN straps 0.21 um apart beside
       2.39 um wide straps, against the kit's 0.24 um (17 places). The kit's deck as installed
       does not flag Mn.e inside one merged shape, so signoff's drc passed.
     - serious
     - Straps 2.35 um wide, 0.25 um apart; the strap calculation on the new width.
     - Scratch KLayout script: M1.e, M1.f, Mn.e, Mn.f on merged Metal1 to Metal5. S10.
     - 0 violations (17 before the fix). S10: array_core SIGNOFF PASS, dnl 0.177 LSB; IR part
       +0.0040 LSB.
     - Closed.

Runs named
----------

S10
   ``signoff run signoff/elbow_rail.toml`` inside ``.ci/run`` on a fresh clone of commit c5a8f22
   with an empty HOME, 24 Dec 2026, 22:29 to 23:05 UTC, nothing else on the machine; exit 0,
   SIGNOFF OPEN, array_core SIGNOFF PASS. As S9, with array_core's Metal5 VIN straps 2.35 um wide
   and 0.25 um apart (R-31). Every row's verdict is S9's; the figures' differences from S9 are in
   the README. The README's and the datasheet's tables and doc/datasheet_figures.md stay S9's.

S9
   ``signoff run signoff/elbow_rail.toml`` inside ``.ci/run`` on a fresh clone of commit 7290659
   with an empty HOME, 24 Dec 2026, 00:16 to 00:48 UTC, nothing else on the machine; exit 0,
   SIGNOFF OPEN, array_core SIGNOFF PASS. As S8, with the controller of rule set W12 and the rows
   recovery_ss_hot and recovery_tt_late. The README's and the datasheet's tables are S9's;
   doc/datasheet_figures.md holds every figure.

Model (W12)
   ``python3 model/run.py --keep`` (the score) and ``python3 model/run.py fom`` on the RTL of W12
   with model/fits.csv of fifteen cases; the score table is in doc/controller.md and
   doc/failures/ctrl_step_landing_high.md.

XS1, XR4, SW, EN
   Records outside CI on the controller of W12 (commit 7290659), 23 and 24 Dec 2026: the step at
   every crossing of VIN and temperature (XS1) and the start-up at the crossings (XR4) in
   doc/crossings.md, the step at ten phases (SW) and EN and RST_N under 1 mA (EN) in
   doc/records.md.

S8
   ``signoff run signoff/elbow_rail.toml`` inside ``.ci/run`` on a fresh clone of commit bbda2ef
   with an empty HOME, 23 Dec 2026, 07:29 to 07:53 UTC, nothing else on the machine; exit 0,
   SIGNOFF OPEN, array_core SIGNOFF PASS. As S6, with array_core's drivers' parallel fingers merged
   in the simulated extraction (doc/failures/ip_run_time.md), the controller of rule set T5. S7
   (commit 936472a) gave the same figures, to every digit, with the two configurations run side by
   side.

S6
   ``signoff run signoff/elbow_rail.toml`` inside ``.ci/run`` on a fresh clone of commit 771f9bd
   with an empty HOME, 23 Dec 2026, 05:57 to 06:28 UTC, nothing else on the machine; exit 0,
   SIGNOFF OPEN. The comparators from their schematics, array_core from its extracted layout less
   the 69 dummies whose four terminals are one net, the controller of rule set T5 through
   d_cosim. All three corners and the rows' mismatch seeds were run. The same ``.ci/run`` signed
   off array_core alone with SIGNOFF PASS. doc/datasheet_figures.md holds every figure.

Model (T5)
   ``python3 model/run.py`` (the score) and ``python3 model/run.py fom`` on the RTL of T5 with
   model/fits.csv; the score table is in doc/controller.md and
   doc/failures/ctrl_rebuild_rule_sets.md.

S5
   ``signoff run signoff/elbow_rail.toml`` inside ``.ci/run`` on a fresh clone of commit 3e87603
   with an empty HOME, 22 Dec 2026, 17:27 to 17:48 UTC. The comparators come from their
   schematics, array_core from its extracted layout less the 69 dummies whose four terminals are
   one net (layout/pex_drop_shorted.py), and the controller of the bracket search acts through
   d_cosim with CLK breakpoints through its edges and the decision window (R-3). All three corners
   and the rows' mismatch seeds were run. The same ``.ci/run`` signed off array_core alone
   (signoff/array_core.toml, Magic's extraction as written) with SIGNOFF PASS. Each figure is in
   its run folder's post.log, and doc/datasheet_figures.md holds them all.

S4
   ``signoff run signoff/elbow_rail.toml`` at commit ceba419, with the same sources as S5. Its
   simulations ran from 03:45 to about 04:31 UTC and the flow after them. Five of its 31 whole-IP
   runs stopped (R-3).

L2
   ``signoff run signoff/array_core.toml`` at commit 4fa4566: the drawn array alone, with DRC,
   LVS, extraction and 20 DNL seeds at each corner on the extracted netlist. SIGNOFF PASS
   (doc/blocks/array_core.md).

M4
   The loop model, ``python3 model/run.py limit step startup loadreg second bench --cross
   --phases 10`` on the RTL of commit 81d6d9e. Its tables are in doc/controller.md.

H
   Hand reruns of stopped whole-IP decks and of the crossings, on the schematic, named in
   doc/failures/ip_timestep_newton.md and doc/crossings.md. R3-A to R3-E and T are hand runs of
   the sign-off decks named there and in doc/failures/ip_run_time.md. XR2 is the second run of the
   crossings (doc/crossings.md).

S3
   The sign-off run of the first landing (commit 6f11cd8, schematic, the controller before the
   bracket search), kept where one of its figures is compared.

CI time
-------

Run S10 was ``.ci/run`` on a fresh clone of commit c5a8f22 with an empty HOME and shared/ beside it,
on an 8-core machine with nothing else running, from 22:29:31 to 23:05:35 UTC on 24 Dec 2026: **36.1
minutes**, exit 0, and **230.2 core-minutes**, measured as for S9: loadreg 134.5 (16 runs, 7.2 to
9.5 minutes a run), step 30.6, startup 17.6, model 15.3, enable 8.9, iq 3.1, elbow_rail's array 5.2,
array_core's array 10.0, comp, model_blocks, logic and reset 2.6, faults 2.5; the flow 6.9 beside.
Each bench took 2 to 47 % longer than in S9 (loadreg 19 %, array_core's DC runs 47 %). Why is not
measured: S10's circuits differ from S9's only in the capacitance of array_core's straps, and S10
ran on a machine started that evening, which may not be S9's host. S10 misses the plan's 30 minutes
by 6.1 and its 180 core-minutes by 50.2 (pending ci_time).

Run S9 was ``.ci/run`` on a fresh clone of commit 7290659 with an empty HOME and shared/ beside
it, on this 8-core machine with nothing else running, from 00:16:41 to 00:48:36 UTC on 24 Dec
2026: **31.9 minutes**, exit 0. Measured as for S6 below:

.. list-table::
   :header-rows: 1
   :widths: 50 10 15 15

   * - configuration, bench
     - runs
     - core-minutes
     - minutes a run
   * - elbow_rail, loadreg (22 us settled walk)
     - 16
     - 112.6
     - 6.3 to 7.7
   * - elbow_rail, step (two passes, the step after the edge at 5.01 us, or 9.01 us for
       recovery_tt_late)
     - 6
     - 29.9
     - 4.3 to 4.7; 7.0
   * - elbow_rail, startup
     - 4
     - 15.2
     - 3.6 to 4.0
   * - elbow_rail, model (array, comparator and step runs, and the loop model)
     - 3
     - 14.2
     - 4.5 to 4.9
   * - elbow_rail, enable
     - 3
     - 8.6
     - 2.8 to 3.0
   * - elbow_rail, iq
     - 1
     - 2.8
     - 2.8
   * - elbow_rail, array (extracted)
     - 61
     - 4.6
     - 0.06 to 0.11
   * - array_core, array (extracted, 60 DNL seeds)
     - 60
     - 6.8
     - 0.09 to 0.19
   * - elbow_rail, comp, model_blocks, logic, reset
     - 
     - 2.4
     - 
   * - elbow_rail, faults (comp_clku, comp_clkd, ctrl_kick_sign)
     - 3
     - 2.0
     - 
   * - all
     -
     - **199.1**
     -

The flow bench took 6.9 minutes beside the simulations. S9 misses the plan's 30 minutes by 1.9 and
its 180 core-minutes by 19.1 (pending ci_time). The rows recovery_ss_hot and recovery_tt_late add
three step runs (16.3 core-minutes), and the step deck's longer final window (its mean 3 to 5 us
after the step) makes each step run 4.3 to 4.7 minutes against S8's 3.4 to 3.7. Loadreg, startup,
enable and iq, with the same decks as in S8, took 13 to 19 % longer a run, and the array bench,
which has no controller, 15 % longer: a slower machine more than a slower controller. On a 2-core
machine the simulations alone would take about 100 minutes, within CI's 120.

Run S8 was ``.ci/run`` on a fresh clone of commit bbda2ef with an empty HOME and shared/ beside
it, on this 8-core machine with nothing else running, from 07:29:05 to 07:53:07 UTC: **24.0
minutes**, exit 0. Measured as for S6 below:

.. list-table::
   :header-rows: 1
   :widths: 50 10 15 15

   * - configuration, bench
     - runs
     - core-minutes
     - minutes a run
   * - elbow_rail, loadreg (22 us settled walk)
     - 16
     - 94.6
     - 5.5 to 6.2
   * - elbow_rail, startup
     - 4
     - 13.5
     - 3.1 to 3.6
   * - elbow_rail, model (array, comparator and step runs, and the loop model)
     - 3
     - 11.7
     - 3.9 to 4.0
   * - elbow_rail, step (two passes, 14.2 us)
     - 3
     - 10.8
     - 3.4 to 3.7
   * - elbow_rail, enable
     - 3
     - 7.3
     - 2.4 to 2.5
   * - elbow_rail, iq
     - 1
     - 2.4
     - 2.4
   * - elbow_rail, array (extracted)
     - 61
     - 4.0
     - 0.06 to 0.11
   * - array_core, array (extracted, 60 DNL seeds)
     - 60
     - 8.3
     - 0.09 to 0.22
   * - elbow_rail, comp, model_blocks, logic, reset
     - 
     - 2.1
     - 
   * - elbow_rail, faults (comp_clku, comp_clkd, ctrl_kick_sign)
     - 3
     - 2.0
     - 
   * - all
     -
     - **156.8**
     -

The flow bench took 5.7 minutes beside the simulations. This meets the plan's 30 minutes and 180
core-minutes. Against S6 the merged driver fingers took 13 % off each whole-IP run, and the runs
of S8 ran faster again than those of S7 (loadreg 5.5 to 6.2 minutes against 6.0 to 7.3), where
the drawn array's configuration shared the cores (doc/failures/ip_run_time.md). On a 2-core
machine the simulations alone would take about 80 minutes, within CI's 120.

Run S6 was ``.ci/run`` on a fresh clone of commit 771f9bd with an empty HOME and shared/ beside
it, on this 8-core machine with nothing else running, from 05:57:43 to 06:28:28 UTC: **30.7
minutes**, exit 0 (SIGNOFF PASS for array_core, SIGNOFF OPEN for elbow_rail). Simulation time from
the run folders, from each run.sp (or command) to its last log write, a command's own runs counted
once, eight runs sharing the cores:

.. list-table::
   :header-rows: 1
   :widths: 50 10 15 15

   * - configuration, bench
     - runs
     - core-minutes
     - minutes a run
   * - elbow_rail, loadreg (22 us settled walk)
     - 16
     - 128.3
     - 7.4 to 9.1
   * - elbow_rail, startup
     - 4
     - 18.0
     - 4.1 to 4.8
   * - elbow_rail, model (array, comparator and step runs, and the loop model)
     - 3
     - 17.6
     - 5.8 to 6.0
   * - elbow_rail, step (two passes, 14.2 us)
     - 3
     - 15.1
     - 4.7 to 5.5
   * - elbow_rail, enable
     - 3
     - 10.5
     - 3.4 to 3.8
   * - elbow_rail, iq
     - 1
     - 3.5
     - 3.5
   * - elbow_rail, array (extracted)
     - 61
     - 5.8
     - 0.07 to 0.17
   * - array_core, array (extracted, 60 DNL seeds)
     - 60
     - 7.5
     - 0.09 to 0.19
   * - elbow_rail, comp, model_blocks, logic, reset
     - 
     - 2.8
     - 
   * - elbow_rail, faults (comp_clku, comp_clkd, ctrl_kick_sign)
     - 3
     - 2.6
     - 
   * - all
     -
     - **211.7**
     -

The flow bench (OpenROAD, not a simulation) took 7.0 minutes beside the simulations. S6 misses
the plan's 30 minutes by 0.7 and its 180 core-minutes by 32; the 22 us walk of R-23 (loadreg 128
core-minutes against S5's 90 for 18 us) and the model bench (18) are most of the growth. What was
changed after S6, and what it bought, is in doc/failures/ip_run_time.md and below.

Run S5 was ``.ci/run`` on a fresh clone of commit 3e87603, with an empty HOME and shared/ beside
it, on this 8-core machine with nothing else running, from 17:27:02 to 17:47:39 UTC. It exited 0
after **20.6 minutes**. 105 tests passed with 1 listed miss (xfail), ``signoff run
signoff/array_core.toml`` gave SIGNOFF PASS, and ``signoff run signoff/elbow_rail.toml`` gave
SIGNOFF OPEN, with everything that failed on signoff/pending and no whole-IP run stopped.

The simulation time below is taken from the run folders, from each run.sp to its last run.log
write, with one ngspice thread a run and eight runs sharing the cores.

.. list-table::
   :header-rows: 1
   :widths: 50 10 15 15

   * - configuration, bench
     - runs
     - core-minutes
     - minutes a run
   * - elbow_rail, loadreg
     - 16
     - 89.5
     - 4.9 to 6.0
   * - elbow_rail, step
     - 3
     - 16.1
     - 5.1 to 5.6
   * - elbow_rail, startup
     - 4
     - 15.4
     - 3.6 to 4.1
   * - elbow_rail, enable
     - 3
     - 8.4
     - 2.7 to 2.9
   * - elbow_rail, iq
     - 1
     - 3.0
     - 3.0
   * - elbow_rail, array (extracted)
     - 61
     - 5.3
     - 0.07 to 0.15
   * - elbow_rail, comp
     - 3
     - 0.6
     - 0.2
   * - elbow_rail, fault comp_clkd_stage_short (comp bench)
     - 3
     - 0.5
     - 0.2
   * - array_core, array (extracted, 60 DNL seeds)
     - 60
     - 6.6
     - 0.08 to 0.21
   * - all
     -
     - **145.4**
     -

The flow bench (OpenROAD, not a simulation) ran beside the simulations in about 3 minutes on one
core (doc/failures/flow_route_time.md). This meets the plan's 30 minutes and 180 core-minutes. On
a 2-core machine the simulations alone would take about 73 minutes, within CI's 120.

S4 took 78 minutes and about 387 core-minutes (commit c351b5e). Since then the CLK breakpoints of
R-3 removed the Newton failures that had cost about half of every whole-IP run, array_core less
its shorted dummies saved 13 %, the maximum step back at 2 ns saved 5 to 15 %, and the flow went
from 18.7 to 3.0 minutes on one core. An earlier sign-off run of commit dcbc24f inside the same
``.ci/run``, with a 1 ns maximum step, took 26.2 minutes and 186.5 core-minutes (loadreg 117.6),
over the budget, which is why the maximum step was changed (doc/failures/ip_run_time.md).

These times are for the walk of 2.5 us levels (18 us) and the step deck with its release (12 us).
The settled walk (22 us) and the step without its release (9 us) are to be measured (R-23).
