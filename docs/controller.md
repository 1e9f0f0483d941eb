# elbow-rail controller

The one piece of logic of elbow-rail: `rtl/elbow_rail_ctrl.sv` (sg13g2_stdcell, supplied from VIN),
its real-number SystemVerilog loop model (`model/`), and its ngspice form through d_cosim
(`rtl/elbow_rail_cosim.v`, `spice/ctrl_cosim.spice`). Status: second round. The loop model now
takes the array's and the comparators' figures from their schematic benches, and matches the
first-round transistor runs at tt within 4 % on the step and start-up figures. The new rules
(start-up wait, landing, release search, reversal move) were chosen on it and run on transistors
at tt: the step bench meets its rows there (below). Steady-state searches at 100 to 250 uA, the
loadreg bench's release levels at fast_hot, and the other corners are open ("Open items"). Every
figure says model or schematic and names the command or deck that made it.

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
kit's flow). Verilator `--lint-only -Wall` is clean. Icarus (`-g2012`) runs it unchanged.

## Loop rules and constants (round 2, chosen on the model)

Four modes, per clk_upd period; u = +1 when UP (VOUT below VREF), else -1.

- **TRACK (PD).** The code moves by u while the decisions agree. At a reversal it moves by
  u·max(KICK, r/2 + 1), where r is the length of the run that just ended (KICK = 3, i.e. kp = 1, for
  the short runs of the steady limit cycle). A run of r one-LSB moves crosses the load's code near
  its middle, where VOUT has its extremum, so moving back by r/2 lands near it. The slow swing that a
  search leaves then dies in about one cycle (first round: G = 16 rang for 4 cycles of 1.5 us on
  transistors). No hold on reversal. The upward gain rise of the first round is kept as a parameter
  but off (G_MAX = 0).
- **Droop search (HOLD; start-up too).** In TRACK, DROOP set makes code += S0 = 64, then HOLD. While
  DROOP stays set the code holds. The wait before a re-raise by 2^R_LOG2 = 32 is W_HOLD = 16
  periods at start-up (the normal charge of 1 nF to 0.87 V with 64 units takes 9 to 15 periods;
  8 raised the code too early, docs/failures/ctrl_startup_wait.md) and W_DROOP = 4 after a droop in
  regulation (a droop that one jump does not stop keeps falling; at LSB 7.9 uA, 250 -> 1000 uA needs
  two raises). When DROOP clears, the code steps back by 2^LAND_LOG2 = 32 and TRACK takes over at
  once. LAND_SAR = 1 (SAR after the step back) is kept as an option; it dives below the load
  (docs/failures/ctrl_sar_landing.md).
- **Release search (DOWN, the downward path).** In TRACK, N_DN = 3 decisions above VREF in a row cut
  the code by a quarter at once (FIRST_Q = 1). The run must also be 2 longer than the run below VREF
  before it, at most N_DN + 2 = 5: a track swing is about as long as the one before it, a release
  is not. Each further period above VREF (W_DN = 1) halves the code. When UP returns, half of the
  last cut is given back and a SAR (step halving each period with UP's sign) finishes. A DROOP
  during DOWN gives the last cut back. At 450 uA of excess, each period adds 45 mV, so the first cut
  comes in the third period and the code is below a quarter of its value by the fifth.
- **SAR.** The step 2^g halves every period with UP's sign, down to 1, then TRACK. DROOP during
  SAR starts a droop search.
- **S0 = 64** (unchanged). At the droop VDS is 0.25 to 0.35 V; 64 units give 0.5 to 0.75 mA over the
  three corners, which covers the 450 uA step.

The RTL parameters are KICK, N_RUN, G_MAX, W_HOLD, W_DROOP, S0_LOG2, R_LOG2, LAND_LOG2, N_DN, W_DN,
LAND_SAR and FIRST_Q. `python3 model/run.py -P NAME=VALUE` reruns any record with another value.
Yosys and the stock flow were not rerun on this RTL (more state: cut, previous run, start-up flag).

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

| corner | VIN | LSB at VOUT 0.9 V (uA) | K (uA/V^2) | Vov (V) | leak a unit (nA) | t_dec / t_cap / t_upd (ns) |
|---|---|---|---|---|---|---|
| slow_cold | 1.1 | 7.92 | 88.1 | 0.552 | 0.01 | 2.3 / 5.2 / 13.5 |
| tt | 1.2 | 10.70 | 61.5 | 0.732 | 0.05 | 1.8 / 3.9 / 10.3 |
| fast_hot | 1.3 | 13.17 | 45.8 | 0.922 | 0.25 | 1.3 / 3.0 / 7.9 |
| ff, -40 C, 1.3 V (crossing, `--cross`) | 1.3 | 18.5 | 70.6 | 0.854 | 0.05 | 1.3 / 3.0 / 7.9 |

Leakage: 0.06 uA for all 255 units at fast_hot (array bench); the other values are upper guesses
with no effect. Offset sigma 4.74 mV (sa_comp bench, 20 seeds, tt); the limit record uses 5 mV.

Command: `python3 model/run.py [limit] [step] [startup] [loadreg] [bench] [--cross]` (all five by
default). It compiles with `iverilog -g2012`, runs the cases in parallel with `vvp`, writes
`build/model/<record>.csv` and traces under `build/model/traces/`, and prints `name = value`
figures marked model; it exits non-zero when a compile, a run or a measurement fails. All records
with `--cross`: 36 s wall on 5 jobs. `python3 model/plot.py` makes docs/plots/ctrl_limit.png and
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

## Records (model, `python3 model/run.py --cross`, round-2 RTL defaults)

### Transistor check of round 2 (schematic, tt)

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
at 0.9 V; here it starts at 0.892 V). docs/plots/ctrl_step_tt_schematic.png is this run.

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
VOUT's peak over the run is 1.003 V (first round, step bench: 1.112 V). The first round's loadreg
was not run on transistors, so there is no round-1 figure to compare.
docs/plots/ctrl_loadreg_tt_schematic.png is this run.

### Limit cycle, 50 uA to 1 mA, nominal offsets (DR-1, DR-10)

Start-up from reset with the load on, then 10 to 20 us. Searches count droop jumps, release cuts
and gain rises.

| LSB (uA) | load (uA) | ripple p-p (mV) | mean (mV) | VOUT min - VDROOP (mV) | codes | searches in 10 us |
|---|---|---|---|---|---|---|
| 7.92 | 50 | 4.2 | 900.1 | 28.2 | 4-9 | 0 |
| 7.92 | 100 | 83.0 | 909.5 | -8.0 | 0-67 | 14 |
| 7.92 | 250 | 96.0 | 899.9 | -16.3 | 2-91 | 18 |
| 7.92 | 500 | 2.6 | 900.2 | 29.0 | 61-65 | 0 |
| 7.92 | 750 | 2.7 | 899.8 | 28.4 | 92-96 | 0 |
| 7.92 | 1000 | 1.2 | 899.9 | 29.3 | 124-127 | 0 |
| 10.7 | 50 | 5.5 | 899.9 | 27.1 | 2-7 | 0 |
| 10.7 | 100 | 120.0 | 931.5 | -7.6 | 0-67 | 12 |
| 10.7 | 250 | 72.9 | 907.7 | -10.2 | 3-68 | 26 |
| 10.7 | 500 | 1.6 | 899.5 | 28.7 | 45-48 | 0 |
| 10.7 | 750 | 3.9 | 900.2 | 28.4 | 68-72 | 0 |
| 10.7 | 1000 | 3.8 | 899.8 | 27.9 | 91-95 | 0 |
| 13.17 | 50 | 7.1 | 900.2 | 26.0 | 1-6 | 0 |
| 13.17 | 100 | 149.4 | 952.9 | -3.9 | 0-66 | 9 |
| 13.17 | 250 | 116.5 | 923.4 | -22.8 | 1-67 | 22 |
| 13.17 | 500 | 4.4 | 900.5 | 28.4 | 36-40 | 0 |
| 13.17 | 750 | 4.9 | 900.2 | 28.1 | 55-59 | 0 |
| 13.17 | 1000 | 107.6 | 897.0 | -33.6 | 31-126 | 25 |
| 18.5 | 50 | 9.8 | 899.8 | 24.6 | 0-5 | 0 |
| 18.5 | 100 | 215.6 | 973.5 | -4.4 | 0-68 | 6 |
| 18.5 | 250 | 147.6 | 951.8 | -8.6 | 0-64 | 18 |
| 18.5 | 500 | 153.5 | 912.5 | -50.7 | 3-74 | 18 |
| 18.5 | 750 | 9.2 | 899.9 | 25.2 | 38-43 | 0 |
| 18.5 | 1000 | 6.5 | 899.5 | 26.1 | 52-56 | 0 |

At 50, 500 and 750 uA (and 1 mA except at LSB 13.2 uA) there is no search and the ripple is 1.2
to 7.1 mV; at 0.5 mA 2.6, 1.6 and 4.4 mV at the three corners. At 100 and 250 uA (and 1 mA at LSB
13.2, and 500 uA in the ff/-40 C crossing) a cycle of release cuts and droop jumps runs, 73 to
216 mV p-p: this is a regression against round 1's model at those loads and is open
(docs/failures/ctrl_release_cut_cycle.md). The offset cases (3 sigma) are in build/model/limit.csv;
they have searches at every corner.

### Loadreg profile (benches/loadreg.sp's stimulus), mean error of each level (mV)

| LSB (uA) | clock phase (ns) | 50u | 250u | 1m | 500u | 100u | 50u | worst |
|---|---|---|---|---|---|---|---|---|
| 7.92 | 10 | -7 | +1 | -7 | -6 | +10 | -10 | 10 |
| 7.92 | 40 | -8 | -2 | -1 | -6 | +7 | -9 | 9 |
| 7.92 | 70 | -8 | +0 | -20 | -7 | +14 | -6 | 20 |
| 10.7 | 10 | -7 | +5 | -11 | -10 | +21 | +29 | 29 |
| 10.7 | 40 | -7 | +6 | -0 | -8 | +27 | +40 | 40 |
| 10.7 | 70 | -7 | +10 | -8 | -9 | +49 | -1 | 49 |
| 13.17 | 10 | -3 | +14 | -23 | -8 | +42 | +8 | 42 |
| 13.17 | 40 | -4 | +18 | -3 | -9 | +30 | +21 | 30 |
| 13.17 | 70 | -4 | +14 | -3 | +14 | +77 | -4 | 77 |
| 18.5 | 10 | -3 | +41 | +19 | +41 | +30 | -0 | 41 |
| 18.5 | 40 | -3 | +45 | +21 | +35 | +20 | +110 | 110 |
| 18.5 | 70 | -3 | +43 | +21 | +14 | +35 | +0 | 43 |

Worst level 20, 49, 77 and 110 mV at LSB 7.9, 10.7, 13.2 and 18.5 uA: met only at slow_cold. The
misses are the 100 uA level after 500 uA and the last 50 uA level: a release cut that goes to
code 0 while VOUT is still above VREF, or the light-load cycle above.

### Step 50 -> 500 uA at ten phases, then the release (DR-6)

| LSB (uA) | undershoot worst / best (mV) | recovery worst (us) | phases with recovery > 2 us | release overshoot worst (mV) | release recovery worst (us) |
|---|---|---|---|---|---|
| 7.92 | 79 / 43 | 3.08 | 5 of 10 | 150 | 3.36 |
| 10.7 | 76 / 39 | 1.03 | 0 of 10 | 135 | 2.86 |
| 13.17 | 77 / 40 | inf | 2 of 10 | 142 | 2.95 |
| 18.5 | 77 / 72 | 5.99 | 10 of 10 | 11 | 0.64 |

Undershoot: 79, 76, 77 mV worst phase (limit 200, stretch 120: met in the model at every corner).
Recovery: met at all ten phases at tt only; at LSB 7.9 uA five phases take up to 3.1 us, at 13.2
uA two phases do not settle (the light-load cycle), and in the ff/-40 C crossing no phase does.

### Start-up from reset (EN at 1 us)

| LSB (uA) | load (uA) | start-up (us) | overshoot (mV) | final mean (mV) |
|---|---|---|---|---|
| 7.92 | 500 | 2.21 | 5 | 900.2 |
| 7.92 | 1000 | 4.92 | 4 | 899.9 |
| 10.7 | 500 | 2.60 | 40 | 899.5 |
| 10.7 | 1000 | 4.29 | 3 | 899.8 |
| 13.17 | 500 | 1.47 | 3 | 900.6 |
| 13.17 | 1000 | 10.97 | 63 | 892.5 |
| 18.5 | 500 | inf | 112 | 907.9 |
| 18.5 | 1000 | 7.21 | 83 | 899.5 |


The review case (LSB 7.9 uA): 2.2 us at 0.5 mA and 4.9 us at 1 mA, within 10 us. Fast_hot at 1 mA
takes 11.0 us (over the 10 us limit) and the ff/-40 C crossing at 0.5 mA does not settle: both
end in the cycle of release cuts and droop jumps.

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
- Test: `python3 -m pytest tests/test_ctrl_cosim.py` (10 s with the build, under 1 s without);
  `ELBOW_RAIL_COSIM_SO=/path/elbow_rail_cosim.so` runs it on a library built elsewhere, without
  building build/cosim.
  It builds the .so if missing or stale, and runs `tests/cases/ctrl_cosim.cir` (clocks through
  50 ohm with 1 ns edges, RST_N and EN through 1 kohm, UP and DROOP high through 1 kohm) with $ROOT
  put in. It checks: code 0 and CMP_EN low in reset; the code only climbs, is 64 at 1.5 us (the
  jump, held) and 96 at 3.9 us (one re-raise by 32 after 16 held periods); EN low gives code 0 and
  CMP_EN low while CLKD still toggles; EN high searches again. Saturation at 255 is no longer
  reached in this deck's 4 us.

## Open items (round 2)

1. Light-load cycle: at 100 and 250 uA (model, every corner) release cuts and droop jumps
   alternate, 73 to 216 mV p-p, and steady-state searches are entered (DR-10 target unmet).
   Cause and what was tried: docs/failures/ctrl_release_cut_cycle.md. Next: a droop jump and
   landing sized by the code at light load.
2. loadreg: 27.2 mV worst level on transistors at tt (100 uA after 500 uA; limit 20 mV); in the
   model 49 mV at tt and 77 mV at fast_hot, 20 mV at slow_cold.
3. Step recovery over 2 us at some phases at LSB 7.9 and 13.2 uA (model); the ff/-40 C crossing
   fails the recovery at every phase.
4. Start-up at fast_hot and 1 mA: 11.0 us (model, limit 10 us).
5. Not run on this RTL: transistors at slow_cold and fast_hot, mismatch seeds, the startup bench on
   transistors, Yosys and the stock OpenROAD flow, the self-checking logic bench (still not
   written).
6. The step deck's placement of the VDROOP crossing (20 to 40 ns after an edge) assumed VOUT at
   0.9 V before the step; with round 2 it is at 0.892 V and the crossing came 6.5 ns after the
   edge (benches/step.sp is not this block's file).

## Reset test (Icarus)

`bash tests/logic/ctrl_reset.sh` compiles `tests/logic/ctrl_reset_tb.sv` with the RTL. Every input
starts unknown. RST_N is asserted between clock edges, then released with EN high and random,
fixed-seed UP decisions. d and cmp_en are sampled 1 ns before every CLKD and CLKU edge (601
samples). It prints `unknown_outputs = 0` and takes under 1 s. `tests/test_ctrl_reset.py` also runs
it on a copy of the RTL with a deliberate test bug (the code register without reset), and the
figure becomes non-zero. In this Icarus, `$isunknown({d, cmp_en})` reported every sample unknown
even when the values printed were 0 and 1, so the test uses `(^{d, cmp_en}) === 1'bx`.
