# elbow-rail controller

The one piece of logic of elbow-rail: `rtl/elbow_rail_ctrl.sv` (sg13g2_stdcell, supplied from VIN),
its real-number SystemVerilog loop model (`model/`), and its ngspice form through d_cosim
(`rtl/elbow_rail_cosim.v`, `spice/ctrl_cosim.spice`). Status: third round. The loop model now
takes the array's fit per (corner, VIN), so the six regulation cases of the sign-off (each corner at
VIN 1.1 and 1.3 V) are run in the model, with tt at 1.2 V and the ff / -40 C crossing beside them.
Round 3 changed two release rules and the droop handling (below). In the model every loadreg level
is within 20 mV at VIN 1.1 V at all three corners (and the crossing), but not at VIN 1.3 V (worst
level 37 to 57 mV) nor at tt 1.2 V (34.5 mV); on transistors at tt (schematic) VIN 1.1 V meets it
(13.8 mV) and VIN 1.3 V does not (32.9 mV). The light-load cycle of release cuts and droop jumps
is still the cause ("Open items"). Every figure says model or schematic and names the command or
deck that made it.

**Round 4** added the light-load options below (bracketing the load after a release search, a
shorter release threshold at small codes, a lower start-up landing, a growing wait between cuts).
None met the loadreg row at all seven cases without losing the step or start-up rows, so every
option is off by default and the RTL's behaviour, and every record of round 3, is unchanged (model
rerun on this RTL: identical figures). Section "Round 4: options tried (model)".

## Ports and timing

`elbow_rail_ctrl(input clk_cap, clk_upd, rst_n, en, up, droop, output [7:0] d, output cmp_en)`

| signal | role |
|---|---|
| clk_cap | CLKD: CLK delayed past the slowest comparator decision (4 to 10 ns). UP and DROOP are captured here (one flop each), and EN is synchronised here (two flops). |
| clk_upd | CLKU: CLKD + at least 4 ns (at most 16 ns after CLK). The code and all state update here from the captured values, so the next-state logic has CLKU - CLKD to settle. With one edge, the code flops would capture while the adder and saturation logic still move (from code 127, bits of 128 and 126 could mix). |
| rst_n | Asserted at once (asynchronous clear of every flop: code 0). Released through two flops on clk_upd. The clk_cap flops release on the same signal, which changes about 90 ns from any clk_cap edge. |
| en | Two flops on clk_cap (it keeps running while EN is low). Low: code 0 and cmp_en low. One more clk_cap period before the code moves, so the first decision used is one taken after cmp_en rose. |
| cmp_en | The synchronised enable, retimed on clk_cap's falling edge (CLK is low then). It gates the comparators' StrongARM clock. Because it changes only while CLK is low, AND(CLK, cmp_en) makes no runt pulse. CLKD and CLKU are not gated, so the next enable is seen. Gating CLK itself with EN would stop the only clock and leave the array on at its last code. |
| d[7:0] | The code. Bit i turns on 2^i units. It saturates at 0 and 255 and never wraps. |

Yosys (`read_slang; synth`) maps it to 235 generic cells, 29 of them flops (not yet the
kit's flow). Round 4, the stock OpenROAD flow on this RTL (defaults, all round-4 options off;
`FLOW_WORK=/tmp/f4/flow2 bash flow/run.sh`): route_violations 0, slack_slow_ns +0.062,
slack_fast_ns +0.124, logic_power_uw 52.6, 724 instances and 8,945 um2 at floorplan. A first run
with the landing step read from a register gave -0.187 ns at the slow corner (likely that change;
the floorplan in flow/config.mk was changing at the same time, docs/failures/ctrl_flow_landing_shift.md). The worst path is up_q through the code's adder and
saturation to d[3]; 62 ps of margin, so any option turned on needs the flow again. Verilator `--lint-only -Wall` is clean. Icarus (`-g2012`) runs it unchanged.

## Loop rules and constants (round 3, chosen on the model)

Four modes, per clk_upd period; u = +1 when UP (VOUT below VREF), else -1. Round 3 changed the
release search's ending, DROOP in DOWN, the wait and landing after a droop, and gave start-up
its own jump; the rest is round 2's.

- **TRACK (PD).** The code moves by u while the decisions agree. At a reversal it moves by
  u·max(KICK, r/2 + 1), where r is the length of the run that just ended (KICK = 3, i.e. kp = 1, for
  the short runs of the steady limit cycle). A run of r one-LSB moves crosses the load's code near
  its middle, where VOUT has its extremum, so moving back by r/2 lands near it. No hold on
  reversal. The upward gain rise of the first round is kept as a parameter but off (G_MAX = 0).
- **Droop search (HOLD; start-up too).** DROOP in TRACK, SAR or DOWN makes code += S0 = 64 at once,
  then HOLD (round 3: DOWN too, DN_JUMP = 1; round 2 gave DOWN's last cut back and jumped a period
  later, docs/failures/ctrl_down_no_jump.md). While DROOP stays set the code holds; every
  W_DROOP = 2 periods (round 2: 4) it is raised by 2^R_LOG2 = 32, at start-up every W_HOLD = 16
  (the normal charge of 1 nF to 0.87 V with 64 units takes 9 to 15 periods,
  docs/failures/ctrl_startup_wait.md). At VIN 1.1 V the LSB is 6.3 to 8.0 uA, so a 250 -> 1000 uA
  step needs 64 plus two or three raises; four periods between raises let VOUT fall 30 to 60 mV
  more each. When DROOP clears the code steps back by half the jump before it: 2^LAND_LOG2 = 32
  after the start-up jump, S0 / 2 = 32 in regulation, then TRACK. The start-up jump has its own
  parameter SB_LOG2 = 6 so that S0 can be tried smaller without slowing start-up; a step back equal
  to the jump locks the search (docs/failures/ctrl_land_equals_jump.md). LAND_SAR = 1 is kept as
  an option; it dives below the load (docs/failures/ctrl_sar_landing.md).
- **Release search (DOWN, the downward path).** In TRACK, N_DN = 3 decisions above VREF in a row cut
  the code by a quarter at once (FIRST_Q = 1), when that run is also 2 longer than the run below
  VREF before it, at most N_DN + 2 = 5. Each further period above VREF (W_DN = 1) halves the code.
  The cuts go on while the charge of the release still holds VOUT above VREF, so they end below
  the load, often at 0. **Round 3:** when UP returns, the code is raised by 2^(msb(c_e) - GB_SH),
  GB_SH = 3, where c_e is the code when the search began (about an eighth of it, a power of two),
  and a SAR from half of that finishes. Round 2 gave back half of the last cut (0 to 2 codes after a
  dive to 0), and VOUT then fell through the window at the load's full current, which started the
  droop jump of the light-load cycle. GB_SH = 0 restores round 2's rule.
- **SAR.** The step 2^g halves every period with UP's sign, down to 1, then TRACK. DROOP during
  SAR starts a droop search.
- **S0 = 64** (unchanged). At the droop VDS is 0.25 to 0.45 V; 64 units give 0.49 to 1.3 mA over the
  corners and supplies, which covers the 450 uA step at the smallest LSB (fast_hot, VIN 1.1 V).
  S0 = 32 (with the landing at 16) was tried: loadreg improved at VIN 1.3 V, but the step's
  recovery exceeded 2 us at four of seven cases and tt 1.2 V's went from 1.96 to "not settled".

The RTL parameters are KICK, N_RUN, G_MAX, W_HOLD, W_DROOP, S0_LOG2, SB_LOG2, R_LOG2, LAND_LOG2,
N_DN, W_DN, LAND_SAR, FIRST_Q, GB_SH and DN_JUMP. Round 4 added BS_SAR, DN_BACK, DN_BMAX, ND_CAP, BOOT_Q, N_LO,
LO_LOG2 and BISECT (all off: section "Round 4"). `python3 model/run.py -P NAME=VALUE` reruns any
record with another value. Yosys and the stock flow were not rerun on this RTL (one more 8-bit
register, cen, and a priority encoder).

### Round 4: options tried (model)

Parameters added to rtl/elbow_rail_ctrl.sv (and passed through model/elbow_rail_loop.sv), all off
by default (tests/test_ctrl_options.py checks the defaults and that the RTL stays Verilator-clean
with them on):

- BISECT: after a release search's cuts the load lies between the code and the entry code cen.
  UP back goes to the middle, (code + cen) / 2, then TRACK (BS_SAR = 0) or a SAR from span / 2^BS_SAR.
  DROOP in DOWN, in that SAR, or in TRACK before VOUT has been back above VREF (flag brk) goes back
  to cen and holds; DROOP clearing then steps back by half the span (register lnd: the landing is
  half the jump that was made, S0 / 2 or 2^LAND_LOG2 as before otherwise).
- N_LO, LO_LOG2: below code 2^LO_LOG2 the release starts after N_LO periods above VREF (the charge of
  a release drains at only I_load / 1 nF there); above, round 3's threshold. ND_CAP caps that
  threshold at N_DN + ND_CAP (2: round 3).
- BOOT_Q: at start-up DROOP clearing lands at a quarter of the code (not code - 32).
- DN_BACK, DN_BMAX: the wait between cuts doubles after each cut, up to 2^DN_BMAX periods.

Sweep (`python3 model/run.py loadreg --phases 10 -P ...`, then `step startup`; model). Loadreg:
worst level (mV) at slow_cold 1.1, slow_cold 1.3, tt 1.1, tt 1.2, tt 1.3, fast_hot 1.1, fast_hot 1.3.
Step recovery worst of ten phases (us) and start-up (us) at the row cases (slow_cold 1.1 V, tt 1.2 V,
fast_hot 1.3 V; start-up 0.5 mA at those and 1 mA at slow_cold 1.1 V). "n.s." = not settled.

| options (-P) | loadreg worst level (mV) | step recovery (us) | step undershoot worst (mV) | start-up (us): sc 0.5 / sc 1 / tt 0.5 / fh 0.5 |
|---|---|---|---|---|
| none (round 3, the defaults) | 17 / 57 / 14 / 34 / 37 / 18 / 53 | 4.40 / 1.96 / n.s. | 80 | 4.10 / 5.69 / 4.42 / 1.47 |
| BISECT=1 | 26 / 57 / 25 / 39 / 73 / 22 / 51 | 2.98 / 1.80 / 2.75 | 79 | 2.21 / 5.56 / 5.19 / 1.47 |
| BISECT=1 N_LO=2 LO_LOG2=4 | 24 / 69 / 26 / 39 / 73 / 21 / 52 | 1.25 / 2.02 / 2.75 | 78 | 2.21 / 5.56 / 5.19 / 1.47 |
| BISECT=1 N_LO=2 LO_LOG2=4 BOOT_Q=1 | 24 / 55 / 24 / 37 / 33 / 21 / 44 | 2.91 / 1.79 / 4.96 | 77 | 2.61 / 5.96 / 3.26 / 2.47 |
| BISECT=1 N_LO=2 LO_LOG2=4 BS_SAR=2 | 30 / 60 / 24 / 41 / 59 / 21 / 20 | 3.18 / 2.48 / 1.98 | 176 | 2.21 / 4.92 / 3.48 / 1.47 |
| BOOT_Q=1 | 17 / 55 / 20 / 34 / 39 / 19 / 28 | 4.08 / 1.96 / 5.94 | 78 | 2.61 / 6.09 / 3.57 / 10.94 |
| BISECT=1 N_DN=2 ND_CAP=0 G_MAX=1 N_RUN=3 KICK=2 BOOT_Q=1 | 15 / 21 / 17 / 17 / 18 / 14 / 19 | 1.26 / 3.35 / n.s. | 162 | 2.72 / n.s. / 5.82 / n.s. |
| BISECT=1 N_DN=2 ND_CAP=0 G_MAX=1 N_RUN=3 | 19 / 30 / 17 / 17 / 21 / 12 / 17 | 0.93 / 2.01 / 5.96 | 174 | 2.21 / n.s. / 5.66 / 10.79 |
| BISECT=1 N_LO=2 LO_LOG2=6 G_MAX=1 N_RUN=3 | 23 / 30 / 28 / 18 / 21 / 24 / 16 | 2.44 / n.s. / n.s. | 174 | 2.21 / 5.28 / 4.63 / 10.79 |

The loadreg row comes within 21 mV at every case only with a two-period release threshold at every
code, and then the heavy-load track swing starts quarter cuts: the loop cycles at 0.5 to 1 mA
(start-up at 1 mA and the step's 500 uA never settle). Kept off; the failure note is
docs/failures/ctrl_bisect_release.md. DN_BACK = 1 was worse everywhere (up to 143 mV).

### Tried in round 3 and not kept

- Window interpolation (docs/failures/ctrl_window_interp.md): the load's code from the samples
  that VOUT took to fall and to rise through the 30 mV window, L = ca + (cb - ca) n2 / (n1 + n2),
  with a kick to take back the last period's overshoot, a span halving after each interpolation
  and a doubling re-raise. With whole-period counts and 32 to 64 code jumps the estimate was
  off by 5 to 15 codes, and the worst loadreg level swung between 20 and 300 mV with one-step
  parameter changes.
- Parameter sweeps of the kept rules (model, loadreg, 3 then 10 phases): S0 32 or 64, landing
  16 or 32, W_DROOP 1, 2 or 4, GB_SH 2, 3 or 4, N_DN 3 or 4, W_DN 1 or 2, R_LOG2 4 or 5. The
  worst level is chaotic in these settings (a cycle that starts or not, by a few ns of phase);
  the kept setting was the best whose step and start-up records did not get worse.

## The loop model

`model/elbow_rail_loop.sv` runs the RTL unchanged in Icarus. Its equations follow, integrated by
forward Euler with a fixed 0.5 ns step.

- Array: I = code·I_unit(VIN - VOUT) + (255 - code)·I_leak, I_unit(v) = K (Vov v - v^2/2) below Vov
  and K Vov^2/2 above. K and Vov are a least-squares fit to the array bench's I(code 128, VOUT 0.6
  to 1.1 V) (benches/array.sp, array_iv.csv, schematic), residual at most 0.09 uA a unit.
- Load: VOUT/18 kohm + I_sink(t)·tanh(VOUT/0.1 V) (DR-4), up to seven steps with 10 ns edges.
- VOUT = vc + 0.1 ohm · i_c, with C = 1 nF.
- Comparators: each senses VOUT through its input filter, 9.9 kohm rppd onto 0.5 pF (4.95 ns),
  samples at each rising CLK edge while cmp_en is high and decides t_dec later. The controller
  captures at CLKD = CLK + t_cap and updates at CLKU = CLK + t_upd; the code reaches the gates
  t_drv = 1.5 ns later (d_cosim's 0.3 ns, the 2.5 kohm output, the drivers' <= 0.65 ns).

The array's current depends on VIN through VDS = VIN - VOUT and through the gate drive: the
inverters are supplied from VIN, so a unit's VSG is VIN. Round 3 ran the array bench
(benches/array.sp, the kit's models at the corner, `.param vdd=1.1` or `1.3` at the end of the
deck, in a scratch folder with ngspice directly) at each (corner, VIN) and fitted K and Vov there
(model/run.py FITS). Moving only Vov one for one with VIN from the fit at the corner's own supply
(the simple way to evaluate the fit at another VIN) is 5 to 12 % off the bench's LSB at the other
VIN (tt 1.1 V: 6.52 against 6.91 uA; slow_cold 1.3 V: 19.4 against 17.4 uA), so each case has its
own fit. Comparator timing is the corner's, at its own VIN, for both supplies.

| case (corner, VIN) | LSB at VOUT 0.9 V (uA) | K (uA/V^2) | Vov (V) | leak a unit (nA) | t_dec / t_cap / t_upd (ns) |
|---|---|---|---|---|---|
| slow_cold, 1.1 V | 7.96 | 88.1 | 0.552 | 0.01 | 2.3 / 5.2 / 13.5 |
| slow_cold, 1.3 V | 17.37 | 83.5 | 0.720 | 0.01 | 2.3 / 5.2 / 13.5 |
| tt, 1.1 V | 6.95 | 64.7 | 0.637 | 0.05 | 1.8 / 3.9 / 10.3 |
| tt, 1.2 V | 10.74 | 61.5 | 0.732 | 0.05 | 1.8 / 3.9 / 10.3 |
| tt, 1.3 V | 14.83 | 60.0 | 0.818 | 0.05 | 1.8 / 3.9 / 10.3 |
| fast_hot, 1.1 V | 6.31 | 49.8 | 0.734 | 0.25 | 1.3 / 3.0 / 7.9 |
| fast_hot, 1.3 V | 13.23 | 45.8 | 0.922 | 0.25 | 1.3 / 3.0 / 7.9 |
| ff, -40 C, 1.1 V (crossing, `--cross`) | 8.86 | 78.0 | 0.668 | 0.05 | 1.3 / 3.0 / 7.9 |
| ff, -40 C, 1.3 V (crossing, `--cross`) | 18.47 | 70.6 | 0.854 | 0.05 | 1.3 / 3.0 / 7.9 |

Every fit's residual is at most 0.09 uA a unit over VOUT 0.6 to 1.1 V. The LSB spans 6.3 to
18.5 uA, a factor of 2.9, against 1.7 between the three corners at their own supply.
Leakage: 0.06 uA for all 255 units at fast_hot (array bench); the other values are upper guesses
with no effect. Offset sigma 4.74 mV (sa_comp bench, 20 seeds, tt); the limit record uses 5 mV.

Command: `python3 model/run.py [limit] [step] [startup] [loadreg] [bench] [--cross] [--phases N]`
(all five by default; `--phases N` runs loadreg at N clock phases 0, 100/N, ... ns instead of 10,
40 and 70 ns). It compiles with `iverilog -g2012`, runs the cases in parallel with `vvp`, writes
`build/model/<record>.csv` and traces under `build/model/traces/`, and prints `name = value`
figures marked model; it exits non-zero when a compile, a run or a measurement fails. Each figure
is named by its case, e.g. `loadreg_tt_1.1_vout_err_mv_worst`. All records with `--cross
--phases 10` (nine cases): about 3 minutes wall on 5 jobs beside two ngspice runs. `python3 model/plot.py` makes docs/plots/ctrl_limit.png and
ctrl_step.png.

### The model against the transistors (tt, first-round RTL)

The round-2 model's `bench` record, run on the first-round RTL (commit a932e0d's
rtl/elbow_rail_ctrl.sv, with the parameter list of that round in the model, put in place for
that run), against the lead's schematic runs of benches/startup.sp and benches/step.sp
at tt with the same RTL:

| figure (tt) | model | schematic |
|---|---|---|
| startup: start-up (us) | 4.13 | 4.08 |
| startup: overshoot (mV) | 74.7 | 78.5 |
| startup: ripple at 0.5 mA (mV p-p) | 5.2 | 5.9 |
| step: VOUT before the step (mV) | 979.2 | 980.6 |
| step: undershoot (mV) | 136.2 | 135.8 |
| step: recovery (us) | 2.29 | 2.29 |
| step: release overshoot (mV) | 208.9 | 206.9 |

## Records

### Transistor checks of round 3 (schematic, tt)

Deck: the lead's /tmp/lead/step_tt_run1/run.sp (the kit's models at tt, 27 C) copied to a scratch
folder with the kit's .spiceinit, `.option seed=1 method=gear reltol=1e-3 rshunt=1e12`, the
d_cosim `.model` pointing to a library built from this RTL by vlnggen in the scratch folder, the
stimulus of benches/loadreg.sp (Viprof, `.param tclk0=10n trst=0.2u ten=0.5u`, `tran 5n 18u`) and
`.param vdd=1.1` (or 1.3) as the deck's last line before `.end`; `PDK=ihp-sg13g2 ngspice -b
run.sp`, then `SIGNOFF_VDD=1.1 python3 benches/ipmeas.py loadreg ip.txt`. About 6 minutes wall
each, two at once beside the lead's runs.

| level | 50u | 250u | 1m | 500u | 100u | 50u | worst |
|---|---|---|---|---|---|---|---|
| tt, VIN 1.1 V, schematic: mean error (mV) | -4.5 | +1.7 | -9.4 | -13.8 | -4.7 | -13.3 | 13.8 (met) |
| tt, VIN 1.1 V, schematic: ripple over the half level (mV p-p) | 16.4 | 57.5 | 23.8 | 29.9 | 42.3 | 22.4 | |
| tt, VIN 1.1 V, model, same phase (10 ns) (mV) | -4.1 | +2.1 | -8.1 | -10.8 | +5.9 | -10.7 | 10.8 |
| tt, VIN 1.3 V, schematic: mean error (mV) | +29.7 | +32.9 | -5.4 | -5.9 | +21.5 | +1.2 | 32.9 (unmet) |
| tt, VIN 1.3 V, schematic: ripple over the half level (mV p-p) | 97.5 | 137.0 | 32.1 | 22.1 | 105.9 | 6.8 | |
| tt, VIN 1.3 V, model, same phase (10 ns) (mV) | +1.1 | +26.0 | -2.7 | +7.5 | -11.7 | +0.1 | 26.0 |

VOUT's peak over the run: 0.995 V at 1.1 V and 1.043 V at 1.3 V (schematic); its minimum after
enable is never below 0 (DR-4 guard). At VIN 1.1 V the model follows the transistors within 3 mV
on five of six levels. At 1.3 V the first level differs most: on transistors the start-up landing
left VOUT at 1.04 V with the code at 0, and 50 uA drains 1 nF at only 5 mV a period, so the
level's second half still averaged +30 mV; in the model the same start-up ended in a release
search that overshot less. Where the light-load cycle runs, which period a search starts in
decides the level, and model and transistors part (DR-6's point, here for whole levels).
docs/plots/ctrl_loadreg_tt_1v1_schematic.png and ctrl_loadreg_tt_1v3_schematic.png are these runs.

Step bench (same deck with benches/step.sp's stimulus as the lead ran it, i.e. run.sp unchanged
but for the library and reltol 1e-3; tt, VIN 1.2 V; `SIGNOFF_VDD=1.2 python3 benches/ipmeas.py
step ip.txt`; about 4.5 minutes wall):

| figure | limit | round 2 (schematic) | round 3 (schematic) | round 3 (model, bench record) |
|---|---|---|---|---|
| VOUT before the step (mV) | | 892.1 | 898.0 | 897.9 |
| VDROOP crossing after the CLK edge (ns) | 20 to 40 | 6.5 | 32.4 | |
| undershoot (mV) | 200 (stretch 120) | 64.4 | 60.7 | 63.0 |
| recovery (us) | 2 | 0.30 | 0.28 | 0.89 |
| release overshoot (mV) | | 80.0 | 79.9 | 109.5 |
| release recovery (us) | | 1.81 | 1.68 | 2.27 |
| VOUT peak over the run (V) | | 1.003 | 1.003 | |

The step row holds on transistors at tt with the round-3 RTL; the model's undershoot is 3.7 %
over the schematic's (row: within 15 %). docs/plots/ctrl_step_tt_schematic.png is now this run.
Not run on transistors in round 3: the startup bench, slow_cold and fast_hot, mismatch seeds.

### Transistor check of round 2 (schematic, tt; round-2 RTL, for reference)

Deck: the step bench as the lead ran it (/tmp/lead/step_tt_run1/run.sp, benches/step.sp with the
kit's models at tt, VIN 1.2 V, 27 C), with `.model ctrl_lib d_cosim(simulation=...)` pointing to a
library built from this RTL by vlnggen in a scratch folder; `PDK=ihp-sg13g2 ngspice -b run.sp`,
then `SIGNOFF_VDD=1.2 python3 benches/ipmeas.py step ip.txt`. About 6.5 minutes wall.

| figure | limit | round 1 (schematic) | round 2 (schematic) | round 2 (model, bench record) |
|---|---|---|---|---|
| VOUT before the step (mV) | | 980.6 | 892.1 | 891.0 |
| undershoot (mV) | 200 (stretch 120) | 135.8 | 64.4 | 57.7 |
| recovery (us) | 2 | 2.29 | 0.30 | 0.28 |
| release overshoot (mV) | | 206.9 | 80.0 | 79.7 |
| release recovery (us) | | > 3.5 (not back) | 1.81 | 1.81 |
| VOUT peak over the run (V) | | 1.112 | 1.003 | |

The model's undershoot is 10 % under the schematic's (row: within 15 %). The crossing of VDROOP
is now 6.5 ns after the rising CLK edge (the deck places it at 20 to 40 ns, DR-6, for VOUT starting
at 0.9 V; here it starts at 0.892 V).

Loadreg (schematic, tt): the deck is the same run.sp with the stimulus of benches/loadreg.sp
(Viprof and `tran 5n 18u`), `SIGNOFF_VDD=1.2 python3 benches/ipmeas.py loadreg ip.txt`; about
10 minutes wall, run beside the step deck.

| level | 50u | 250u | 1m | 500u | 100u | 50u |
|---|---|---|---|---|---|---|
| mean error, schematic (mV) | +10.2 | +6.5 | +1.4 | +0.8 | +27.2 | -9.5 |
| ripple over the half level, schematic (mV p-p) | 76.5 | 79.8 | 4.6 | 2.2 | 115.0 | 21.8 |
| mean error, model, same clock phase (mV) | -6.9 | +4.8 | -11.3 | -9.5 | +20.8 | +28.8 |

vout_err_mv = 27.2 mV (schematic, limit 20): unmet, at the 100 uA level after 500 uA. The 1 mA and
500 uA levels hold within 1.4 mV with 2 to 5 mV ripple; at 50, 250 and 100 uA the light-load
cycle of release cuts and droop jumps (Open items 1) runs on transistors too, 76 to 115 mV p-p.
VOUT's peak over the run is 1.003 V (first round, step bench: 1.112 V).
docs/plots/ctrl_loadreg_tt_schematic.png is this run.

### Model records of round 3 (`python3 model/run.py --cross --phases 10`, RTL defaults)

#### Loadreg profile (benches/loadreg.sp's stimulus), mean error of each level, worst of ten phases (mV)

| case | LSB (uA) | 50u | 250u | 1m | 500u | 100u | 50u | worst, round 3 | worst, round-2 rules |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold 1.1 V | 7.96 | -1 | +10 | -9 | -17 | +14 | -11 | 17.1 | 20.7 |
| slow_cold 1.3 V | 17.37 | +3 | +57 | +3 | +28 | +38 | -2 | 57.2 | 120.9 |
| tt 1.1 V | 6.95 | -5 | -3 | -9 | -14 | -8 | -13 | 14.5 | 18.1 |
| tt 1.2 V | 10.74 | -2 | +21 | -18 | -16 | +34 | -6 | 34.5 | 49.9 |
| tt 1.3 V | 14.83 | +3 | +37 | -14 | +11 | +19 | -3 | 36.8 | 101.7 |
| fast_hot 1.1 V | 6.31 | -3 | -9 | -18 | -9 | +15 | -16 | 17.9 | 19.7 |
| fast_hot 1.3 V | 13.23 | +0 | +34 | -7 | +13 | +53 | -3 | 53.5 | 78.4 |
| ff -40 C 1.1 V | 8.86 | -2 | +9 | -8 | -6 | -18 | -9 | 18.1 | |
| ff -40 C 1.3 V | 18.47 | +1 | +67 | +18 | +31 | +52 | +1 | 67.5 | |

"Round-2 rules": the same model and cases with `-P GB_SH=0 -P DN_JUMP=0 -P W_DROOP=4` (round 2's
landing and start-up are then the same as round 3's at S0 = 64). Met (20 mV) at VIN 1.1 V at
every corner and the crossing; unmet at VIN 1.3 V (37 to 67 mV) and at tt 1.2 V (34.5 mV). The
misses are the 250 uA and 100 uA levels, where the light-load cycle runs (ripple 94 to 191 mV p-p
over the half level at VIN 1.3 V, 48 to 98 mV at 1.1 V).

#### Limit cycle, 50 uA to 1 mA, nominal offsets: ripple p-p (mV) / searches in 10 us

| case | 50u | 100u | 250u | 500u | 750u | 1m |
|---|---|---|---|---|---|---|
| slow_cold 1.1 V | 4 / 0 | 4 / 0 | 60 / 13 | 3 / 0 | 3 / 0 | 1 / 0 |
| slow_cold 1.3 V | 7 / 0 | 10 / 0 | 174 / 9 | 6 / 0 | 6 / 0 | 9 / 0 |
| tt 1.1 V | 3 / 0 | 80 / 12 | 60 / 17 | 2 / 0 | 2 / 0 | 2 / 0 |
| tt 1.2 V | 6 / 0 | 6 / 0 | 94 / 11 | 2 / 0 | 4 / 0 | 4 / 0 |
| tt 1.3 V | 8 / 0 | 8 / 0 | 144 / 9 | 131 / 15 | 172 / 19 | 2 / 0 |
| fast_hot 1.1 V | 2 / 0 | 69 / 14 | 60 / 16 | 2 / 0 | 2 / 0 | 1 / 0 |
| fast_hot 1.3 V | 7 / 0 | 7 / 0 | 117 / 10 | 4 / 0 | 144 / 13 | 2 / 0 |
| ff -40 C 1.1 V | 5 / 0 | 5 / 0 | 69 / 13 | 1 / 0 | 1 / 0 | 3 / 0 |
| ff -40 C 1.3 V | 10 / 0 | 10 / 0 | 175 / 8 | 125 / 14 | 9 / 0 | 7 / 0 |

Ripple at 0.5 mA at each corner's own supply (the ripple row's case): 2.6 (slow_cold 1.1 V),
1.6 (tt 1.2 V) and 4.4 mV (fast_hot 1.3 V), no search. At 0.5 mA the cycle runs at tt 1.3 V and in
the crossing at 1.3 V (131 and 125 mV), cases the ripple row does not judge but DR-10 does. The
250 uA load cycles at every case; 100 uA at VIN 1.1 V (tt, fast_hot). build/model/limit.csv has
the 3-sigma offset cases.

#### Step 50 -> 500 uA at ten phases, then the release (DR-6)

| case | LSB (uA) | undershoot worst / best (mV) | recovery worst (us) | phases with recovery > 2 us | release overshoot worst (mV) |
|---|---|---|---|---|---|
| slow_cold 1.1 V | 7.96 | 78 / 45 | 4.40 | 4 of 10 | 130 |
| slow_cold 1.3 V | 17.37 | 80 / 53 | not settled | 10 of 10 | 86 |
| tt 1.1 V | 6.95 | 76 / 43 | 0.49 | 0 of 10 | 129 |
| tt 1.2 V | 10.74 | 75 / 38 | 1.96 | 0 of 10 | 135 |
| tt 1.3 V | 14.83 | 73 / 46 | not settled | 6 of 10 | 137 |
| fast_hot 1.1 V | 6.31 | 73 / 36 | 0.66 | 0 of 10 | 128 |
| fast_hot 1.3 V | 13.23 | 74 / 37 | not settled | 1 of 10 | 163 |
| ff -40 C 1.1 V | 8.86 | 75 / 40 | not settled | 6 of 10 | 130 |
| ff -40 C 1.3 V | 18.47 | 72 / 66 | not settled | 10 of 10 | 141 |

Undershoot 72 to 80 mV worst phase everywhere (limit 200, stretch 120: met in the model).
Recovery within 2 us at all ten phases at tt 1.1 and 1.2 V and fast_hot 1.1 V; at fast_hot 1.3 V
(a row case) one phase of ten ends in the light-load cycle; slow_cold 1.1 V (a row case) takes up
to 4.4 us at four phases (round 2: 3.1 us at five).

#### Start-up from reset (EN at 1 us)

| case | 500 uA: start-up (us) / overshoot (mV) | 1000 uA: start-up (us) / overshoot (mV) |
|---|---|---|
| slow_cold 1.1 V | 4.10 / 5 | 5.69 / 17 |
| slow_cold 1.3 V | 1.19 / 6 | 2.93 / 15 |
| tt 1.1 V | 2.37 / 1 | 5.58 / 2 |
| tt 1.2 V | 4.42 / 40 | 5.53 / 47 |
| tt 1.3 V | not settled / 96 | 4.14 / 53 |
| fast_hot 1.1 V | 3.62 / 2 | 6.34 / 2 |
| fast_hot 1.3 V | 1.47 / 3 | 3.17 / 63 |
| ff -40 C 1.1 V | 2.48 / 8 | 5.33 / 27 |
| ff -40 C 1.3 V | not settled / 91 | 3.54 / 45 |

The rows' cases (0.5 mA at each corner's own supply, 1 mA at slow_cold): 4.10, 4.42 and 1.47 us,
and 5.69 us at slow_cold 1 mA, within 10 us. Fast_hot at 1 mA, 11.0 us in round 2, is now 3.17 us.
At 0.5 mA the final mean is within 1 mV of VREF in those cases; at tt 1.3 V and the 1.3 V
crossing the start-up ends in the cycle (not a row case).

![limit cycle](plots/ctrl_limit.png)

![step](plots/ctrl_step.png)

## ngspice: d_cosim

- Wrapper `rtl/elbow_rail_cosim.v`: `module elbow_rail_cosim(input [5:0] i, output [8:0] o)`,
  with i = {droop, up, en, rst_n, clk_upd, clk_cap} and o = {cmp_en, d[7:0]}. In the d_cosim
  instance the first node of a vector is its most significant bit. This is from ngspice's
  verilator_shim: input index 0 is bit msb, and outputs are scanned msb first.
- Build: `cd build/cosim && ngspice -b vlnggen ../../rtl/elbow_rail_cosim.v ../../rtl/elbow_rail_ctrl.sv`.
  Verilator's warnings stop the build: the RTL turns off UNSIGNED around the next-state logic,
  where some comparisons are constant for some parameter values.
  It writes `build/cosim/elbow_rail_cosim.so` and `elbow_rail_cosim_obj_dir/`. Verilator's own
  flags plus `-fpic`; no -march=native. About 11 s.
- `spice/ctrl_cosim.spice`, `.subckt ctrl_cosim CLKD CLKU RST_N EN UP DROOP D7 D6 D5 D4 D3 D2 D1 D0
  CMP_EN VDD VSS`:
  - Inputs: adc_bridges on %vd(pin, VSS), in_low = 0.4·{vdd}, in_high = 0.6·{vdd},
    rise/fall delay 10 ps.
  - d_cosim: delay = 300 ps, a flop's clock to Q.
  - Outputs: dac_bridges to 0 / {vdd} with t_rise = t_fall = 100 ps, each through 2.5 kohm into
    its pin. That is the drive of sg13g2_buf_1 in sg13g2_stdcell_typ_1p20V_25C.lib: the slope of
    cell_rise against load is 2.78 kohm and of cell_fall 2.22 kohm. The slow library will be
    weaker.
  - Pin loads from the same Liberty: UP and DROOP 1.55 fF each (sg13g2_dfrbp_1 D pin), CLKD and
    CLKU 2 fF (a clock-root buffer), RST_N 10.3 fF (two RESET_B pins), EN 1.55 fF.
  - These R and C stand for cell drive and pin capacitance, not for drawn devices.
- `$ROOT`: the model line is `simulation="$ROOT/build/cosim/elbow_rail_cosim.so"`. Whether signoff
  replaces $ROOT inside a file that a deck `.include`s was not tested here: no bench of the
  project's configuration uses the subcircuit yet, and no signoff run was made. signoff inlines
  `.include ../spice/...` (the lead's probe run shows the subcircuit text in run.sp) and replaces
  $ROOT in the deck. If the replacement happens after inlining, the line works as it is. If not,
  the deck can carry `.model ctrl_lib d_cosim(simulation="$ROOT/build/cosim/elbow_rail_cosim.so"
  delay=300p)` itself, and the line in the subcircuit would have to be removed. One `signoff sim`
  of any whole-IP bench answers this.
- Test: `python3 -m pytest tests/test_ctrl_cosim.py` (10 s with the build, under 1 s without).
  In a shared work tree, set ELBOW_RAIL_COSIM_SO to a library of your own: after an RTL edit the
  test otherwise rebuilds build/cosim, which whole-IP runs may be using (round 3 did this once by
  mistake and put the committed RTL's library back);
  `ELBOW_RAIL_COSIM_SO=/path/elbow_rail_cosim.so` runs it on a library built elsewhere, without
  building build/cosim.
  It builds the .so if missing or stale, and runs `tests/cases/ctrl_cosim.cir` (clocks through
  50 ohm with 1 ns edges, RST_N and EN through 1 kohm, UP and DROOP high through 1 kohm) with $ROOT
  put in. It checks: code 0 and CMP_EN low in reset; the code only climbs, is 64 at 1.5 us (the
  jump, held) and 96 at 3.9 us (one re-raise by 32 after 16 held periods); EN low gives code 0 and
  CMP_EN low while CLKD still toggles; EN high searches again. Saturation at 255 is no longer
  reached in this deck's 4 us.

## Open items (round 4: unchanged from round 3; the round-4 options are off)

1. Light-load cycle (docs/failures/ctrl_release_cut_cycle.md): at 250 uA at every case, and at
   100 uA (VIN 1.1 V) or 500 to 750 uA (VIN 1.3 V) at some, release cuts and droop jumps alternate
   (model, 60 to 175 mV p-p, 8 to 19 searches in 10 us). It sets every loadreg miss and the step's
   unsettled phases. The searches' sizes (S0 = 64 units, cuts of a quarter then halves) are fixed
   in codes while the LSB spans 6.3 to 18.5 uA over the corners and supplies: at VIN 1.3 V a jump
   is 1.1 to 1.3 mA for a 200 uA step. What was tried and why it was not kept: docs/failures/
   ctrl_window_interp.md. Next: a search sized by what the loop has measured of the LSB (for
   example the code that held the last load against the jump that was needed), or a finer time
   measure of the window crossings than whole periods.
2. loadreg (row: every corner at VIN 1.1 and 1.3 V, 20 mV): model worst level 17.1 / 14.5 / 17.9 mV
   at VIN 1.1 V (met at slow_cold, tt, fast_hot), 57.2 / 36.8 / 53.5 mV at 1.3 V (unmet), 34.5 mV at
   tt 1.2 V; schematic at tt: 13.8 mV at 1.1 V (met), 32.9 mV at 1.3 V (unmet).
3. Step recovery over 2 us (model): slow_cold 1.1 V up to 4.4 us at four phases of ten; fast_hot
   1.3 V one phase unsettled; at VIN 1.3 V at the other corners (not row cases) most phases.
4. Start-up at 0.5 mA does not settle at tt 1.3 V and the 1.3 V crossing (model; not row cases).
5. Not run on this RTL: transistors at slow_cold and fast_hot, the mismatch seeds
   (regulation_mismatch), the startup bench on transistors. Round 4 made no transistor run (its
   RTL behaves as round 3's in the model, figure for figure). The stock flow was run (above):
   slack +0.062 ns slow, met with little margin.
6. The step deck's placement of the VDROOP crossing (20 to 40 ns after an edge) assumed VOUT at
   0.9 V before the step (benches/step.sp is not this block's file).

## Logic benches (Icarus)

### DROOP in every mode (round 3)

`bash tests/logic/ctrl_droop.sh [RTL]` compiles `tests/logic/ctrl_droop_tb.sv` with the RTL (its
default parameters, read from the instance). Over 3000 periods of fixed-seed random comparator
segments (above VREF, in the window, below it; 1 to 12 periods each) it checks at every CLKU edge
after start-up: DROOP captured in TRACK, SAR or DOWN raises the code by 2^S0_LOG2 at once
(saturating at 255); in HOLD, after W_DROOP held periods, by 2^R_LOG2. It prints
`checked_track/sar/hold/down = N` (60 / 6 / 449 / 36 on this RTL) and `droop_misses = N`, and
exits non-zero on a miss. On round 2's RTL it counts 34 misses, all in DOWN.
`tests/test_ctrl_droop.py` runs it, requires each mode checked at least 3 times, and runs it on a
copy with DN_JUMP = 0 (a deliberate test bug: round 2's rule), which must fail.

## Reset test (Icarus)

`bash tests/logic/ctrl_reset.sh` compiles `tests/logic/ctrl_reset_tb.sv` with the RTL. Every input
starts unknown. RST_N is asserted between clock edges, then released with EN high and random,
fixed-seed UP decisions. d and cmp_en are sampled 1 ns before every CLKD and CLKU edge (601
samples). It prints `unknown_outputs = 0` and takes under 1 s. `tests/test_ctrl_reset.py` also runs
it on a copy of the RTL with a deliberate test bug (the code register without reset), and the
figure becomes non-zero. In this Icarus, `$isunknown({d, cmp_en})` reported every sample unknown
even when the values printed were 0 and 1, so the test uses `(^{d, cmp_en}) === 1'bx`.
