# elbow-rail: review table

The findings of the design review of the plan (DR-1 to DR-10) and of its second review (cases 1 to
3), each with the test or run that shows it, the figure that run gave and whether it is closed. A
finding is closed only where its run was made and met at every corner the finding names; "open"
says what is missing. Figures name their run and their source (model, schematic or extracted
layout); no layout exists yet.

Runs named below:
- **S3**: `signoff run signoff/elbow_rail.toml` at commit 6f11cd8 (schematic; all three corners;
  mismatch seeds as the rows ask; 17 min 25 s wall on 8 cores, 127 core-minutes). Its figures per
  corner are in docs/datasheet_figures.md. The flow bench inside it gives the route and slack figures.
- **S2**: the same at commit 0ca9b10 (same design; whole-IP decks with a 5 ns maximum step).
- **M**: the loop model, `python3 model/run.py --cross --phases 10` (RTL of the same commit), from
  the model; its tables are in docs/controller.md.
- **T**: scratch transistor runs of the controller rounds (schematic, tt), listed in docs/controller.md.

## Design review of the plan

| finding | test or run | figure | status |
|---|---|---|---|
| DR-1 track loop under-damped; limit cycle fails ripple | startup.ripple_mv (row ripple) in S3; controller clocked by CLKU (row update_by: CLKU at most 16 ns after CLK); M's limit-cycle record over 50 uA..1 mA | ripple 5.37 mV at tt, 5.04 mV at fast_hot, slow_cold no figure (run stopped); CLKU 7.9..13.5 ns; M: 1.6..4.4 mV at 0.5 mA; a cycle of release cuts and droop jumps at 100..250 uA | open: slow_cold unmeasured; light-load cycle in M |
| DR-2 search double-steps and rings | step.undershoot_mv, step.recovery_us, startup overshoot in S3; code trace (docs/plots/ip_step_tt.png) | undershoot 67.0 / 57.9 mV, recovery 0.31 / 0.23 us at tt / fast_hot; start-up overshoot 44 mV at tt; slow_cold no figure | open: slow_cold unmeasured; M shows recovery over 2 us at some phases at slow_cold |
| DR-3 no downward path after a release | loadreg levels after 1 mA and step release in S3 | release overshoot 80.5 mV and back in 1.68 us at tt; loadreg worst level 33.0 mV (tt, VIN 1.3 V), 27.0 mV (fast_hot, 1.3 V); 13.6..15.6 mV at VIN 1.1 V | open: VIN 1.3 V levels miss (light-load cycle) |
| DR-4 ideal sink drives VOUT negative while the array is off | tanh load in every whole-IP deck; VOUT at t = 0, minimum and peak printed (S3) | VOUT(0) 0.1 uV..1.3 mV; minimum -0.39 mV; EN toggled under 1 mA: not built | open: the make target for EN toggled under 1 mA (pending en_toggle_1ma) |
| DR-5 a flat-LSB model cannot agree | array bench sweeps VOUT 0.6..1.0 V at a few codes (array_iv); the model takes I(code, VIN - VOUT) fitted per corner and supply; model bench | T: model undershoot within 4 % of the transistor step at tt (60.7 vs 63.0 mV, third round); no CI figure: the model bench is not built | open: run that closes it is the model bench (model_agreement) |
| DR-6 undershoot depends on the step's phase | step deck places the step from a settling pass; droop_phase rows in S3; ten phases in M | crossing 17.6 ns after the edge at tt (row asks 20..40), 34.0 ns at fast_hot, slow_cold no figure; M: worst-phase undershoot <= 80 mV at every corner | open: the placement misses at tt; transistor ten-phase sweep not built |
| DR-7 kickback becomes offset | comp bench: offset with 10 kohm against 0 ohm, same sample (row kickback), every corner; regulation_mismatch | kick shift 0.75 mV at all three corners (limit 2); offset sigma 4.74 mV (20 seeds, tt, comp bench); regulation_mismatch 10.8..21.0 mV at VIN 1.1 V | kick closed; regulation_mismatch open (VIN 1.3 V, light-load cycle) |
| DR-8 DNL budget over its limit | array bench, 20 seeds at tt, slow_cold, fast_hot (row dnl), 127-to-128 step printed per seed | worst 0.21 LSB over 60 runs; unit sigma(I)/I 0.50 % (docs/blocks/array_core.md) | closed on the schematic; to be run again on the extracted layout |
| DR-9 CI would overrun 30 minutes | S3 wall time; per-run times | S3 17.4 min wall on 8 cores (the flow's results were reused); `.ci/run` on a fresh clone of commit 48b026a with an empty HOME, whole (pytest, then the sign-off run with a fresh flow): 21.6 min, verdict SIGNOFF OPEN, the same figures as S3; hand runs of the same whole-IP decks took 3.8 to 6.1 min each with 8 to 11 runs sharing the 8 cores (loadreg, 18 us, the longest), over the plan's 4 min | CI time closed; per-run budget open |
| DR-10 droop window margin thin | startup.ss_searches (row ss_no_search) in S3; M's record with 3-sigma offsets | 0 searches in the last 4 us at tt and fast_hot, slow_cold no figure; 23 at slow_cold, 1 mA (startup_1ma run); M: false searches with opposite 3-sigma offsets | open |

## Second review of the plan (cases from reading the plan)

| case | what was done | test or run | figure | status |
|---|---|---|---|---|
| 1. search holds the code while DROOP is set: start-up into 1 mA sticks below 0.87 V | bounded wait: while DROOP stays set the code is raised again every W_HOLD = 16 periods at start-up and every 2 periods after a droop, up to 255 | row startup_1ma (startup bench, slow_cold, 1 mA) | 9.36 us (limit 10), S3 | fixed |
| 2. EN low stops the controller's only clock, array stays on | CLKD and CLKU keep running; the controller's synchronised enable cmp_en gates only the StrongARM core's clock, after the CLKD tap (new sa_comp port EN); EN low gives code 0 | rows disabled_code and disabled_clkd (enable bench: regulate at 0.5 mA, EN low, load to 50 uA, EN high) | code 0 and 20 CLKD edges in 2 us at every corner, S3 | fixed |
| 3. CLKD leaves no time for the logic; wrong codes latched | UP and DROOP captured in one flop each on CLKD; code and state updated on CLKU, a later tap of the comparator's chain; the flow constrains both paths (clk_upd 4 ns after clk_cap, UP/DROOP steady 1 ns before CLKD) | rows capture_margin, update_window, update_by (comp bench); flow rows slack_slow and slack_fast | CLKD 1.70 ns after the slowest 1 mV decision; CLKU - CLKD 4.83..8.34 ns; slack +0.062 / +0.124 ns, S3 | fixed (4 ns window held at the slow Liberty corner by 62 ps) |
