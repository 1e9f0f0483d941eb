# elbow-rail

A digital low-dropout regulator hard IP in IHP SG13G2, made to hold a 0.9 V always-on logic rail from a
1.1 to 1.3 V core supply, for loads of 50 uA to 1 mA, from -40 to 105 C, and is specified to draw only
microamps itself. Two StrongARM comparators sample VOUT against VREF and against a droop window 30 mV below it
at 10 MHz; a controller in SystemVerilog (sg13g2_stdcell, supplied from VIN) runs a proportional-
derivative track and a successive-approximation recursive search on an 8-bit word; the word switches
a binary-weighted array of 255 sg13_lv PMOS units through inverter gate drivers.

Status: third cut. The whole circuit runs on its transistors in ngspice at the three corners, with
the controller acting through d_cosim and Verilator; array_core is drawn (layout/array_core.tcl) and
signs off alone on its extracted layout (signoff/array_core.toml), and the whole-IP configuration
simulates that extraction less its shorted dummies, its drivers' fingers merged (make pex). The
comparators stay schematic. The controller (set W12) tracks the load one code a period and lands
on the charge balance after a droop, a release or the start-up; a landing that carries VOUT up
through VREF is settled with an earlier cut and a larger move back. The loop model is
bound to the transistors by the model bench. What is not met or not built stands in
`signoff/pending`, which `make check` prints with the sign-off's verdict: four loadreg rows at two
cases and in some mismatch samples, the logic's power budget, the CI time, two comparator-timing
crossings of the corners, and a comparator weakness not mended.

## Block diagram

```
 VIN ──┬────────────────┬──────────────────────┬──────────────────────────────┐
 VREF ─┼─► xcmp_reg ──UP──►┌──────────────┐    │  array_core                  │
 VOUT ─┼─► sa_comp  CLKD ─►│ controller    │ D  │ ┌──────────┐ G ┌──────────┐ │
       │            CLKU ─►│ capture: CLKD ├────┼►│ gate_drv ├──►│pmos_array├─┴─► VOUT ─┬─ 1 nF + 0.1 ohm
 VDROOP┼─► xcmp_droop─DROOP►│ update:  CLKU │ 8  │ └──────────┘ 8 └──────────┘          ├─ 18 kohm
 VOUT ─┘   sa_comp    ◄────┤ CMP_EN        ├──► D[7:0] pins                           └─ I_load(t)·tanh(VOUT/0.1 V)
 CLK ──────► both comps    │ sg13g2, VIN   │                                               (bench load)
 RST_N, EN ───────────────►└──────────────┘
```

| block | file | what it is |
|---|---|---|
| sa_comp | `cells/sa_comp.sch` | StrongARM comparator, NMOS pair, SR latch, kick-matched input RC, CLKD/CLKU delay taps, EN gate after the taps ([notes](doc/blocks/sa_comp.md)) |
| gate_drv | `cells/gate_drv.sch` | one inverter chain per bit from VIN, G = not D ([notes](doc/blocks/array_core.md)) |
| pmos_array | `cells/pmos_array.sch` | 255 sg13_lv_pmos units (W/L 1.0/1.8 um), each its own instance, with a ring of dummies |
| array_core | `spice/array_core.spice`, `layout/array_core.tcl` | the drivers and the array; drawn in Magic Tcl: a 16 x 16 common-centroid grid in a ring of dummies, the drivers in a column beside it ([notes](doc/blocks/array_core.md)) |
| controller | `rtl/elbow_rail_ctrl.sv`, `rtl/elbow_rail_cg.sv` | a one-code track with a move back at each VREF crossing, binary jumps on a droop, and landings on the charge balance after a droop, a release or the start-up; UP/DROOP captured on CLKD, code updated on CLKU; 43 flops, 3 clock gates ([user guide](doc/controller.md)) |
| ctrl_cosim | `spice/ctrl_cosim.spice`, `rtl/elbow_rail_cosim.v` | the controller in ngspice: d_cosim, Verilator library, bridges at VIN's levels |
| elbow_rail | `spice/elbow_rail.spice` | the whole IP |
| loop model | `model/` | real-number SystemVerilog model that runs the RTL in the loop (Icarus), with the corner table from the block benches (`model/fits.csv`), the score matrix and the self-checking logic bench |

## Results

Run **S9**: `signoff run signoff/elbow_rail.toml` inside `.ci/run` on a fresh clone of commit
7290659 (24 Dec 2026, 00:16 to 00:48 UTC, 31.9 minutes, 199 core-minutes of simulation, **over**
the plan's 30 minutes and 180 core-minutes (pending ci_time); empty HOME, nothing else on the 8-core machine; exit 0,
SIGNOFF OPEN). The comparators are judged on their **schematic** (xschem leaves with estimated wire
loads); array_core on its **extracted** layout (capacitance only; Magic's extraction less the 69
dummies whose four terminals are one net, the drivers' parallel fingers merged), in every bench. tt = typical, 1.2 V, 27 C; slow_cold =
ss, 1.1 V, -40 C; fast_hot = ff, 1.3 V, 105 C. No whole-IP run stopped. The same .ci/run signed off
the drawn array alone (`signoff run signoff/array_core.toml`): SIGNOFF PASS, LVS match.

Run **S10**, the same on a fresh clone of commit c5a8f22 (24 Dec 2026, 22:29 to 23:05 UTC, 36.1
minutes, 230 core-minutes of simulation, pending ci_time), in which the circuits differ from S9's
only in array_core's Metal5 VIN straps, drawn 2.35 um wide and 0.25 um apart to meet the kit's Mn.e
(the RTL's one change gives a constant a name): exit 0, elbow_rail SIGNOFF OPEN with the same five
rows failing, all on the pending list, and array_core SIGNOFF PASS (DRC clean in the kit's deck;
Mn.e inside one merged shape, which that deck does not flag, checked by a scratch script outside CI:
doc/blocks/array_core.md). Every row's verdict is S9's. Its figures differ from S9's by at most 0.62
mV in the ripple rows (loadreg ripple at fast_hot VIN 1.3 V, 7.05 against 6.43 mV), 0.05 mV in the
other rows in mV, 0.008 points in model agreement, 0.001 uA in iq, 0.01 ns in the droop phase and
0.1 ns in recovery; start-up time, full scale and DNL are the same. The tables below are S9's.

| row (specification) | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_tt: mean VOUT error at 0.5 mA after start-up | 20 mV | 0.59 mV | | | met |
| function (every corner) | 20 mV | 0.59 mV | 0.88 mV | 0.79 mV | met |
| startup, enable to within 20 mV, 0.5 mA | 10 us | 3.47 us | 3.26 us | 2.46 us | met |
| ripple at 0.5 mA, peak to peak | 10 mV | 5.35 mV | 2.80 mV | 5.04 mV | met |
| regulation, worst settled level 50 uA..1 mA, VIN 1.1 / 1.3 V | 20 mV | 0.97 / 0.92 mV | 0.71 / 1.53 mV | 4.05 / 0.90 mV | met |
| regulation_mismatch, tt, 5 seeds, VIN 1.1 / 1.3 V | 20 mV | 1.31-8.39 / 0.65-8.60 mV | | | met |
| undershoot, 50 -> 500 uA, 10 ns edge | 200 mV (stretch 120) | 65.9 mV | 84.3 mV | 62.3 mV | met (stretch met) |
| recovery to within 20 mV | 2 us | 0.49 us | 0.68 us | 0.42 us | met |
| recovery at ss, 105 C, VIN 1.1 V (VDROOP 0 / 10 ns after CLK); typical, the step after the edge at 9.01 us | 2 us | 0.64 us (later state) | 1.02 / 1.01 us (105 C) | | met |
| full_scale, VIN 1.1 V, VOUT 0.9 V | 1.3 mA | | 2.02 mA (extracted) | | met |
| dnl, 20 seeds each corner, VIN 1.2 V | 0.5 LSB | worst 0.162 LSB over all 60 runs (extracted) | | | met |
| iq at 50 uA, tt | 12 uA (stretch 6) | 3.29 uA | | | met (stretch met) |
| model_agreement, undershoot, model against transistors | 15 % | 0.39 % | 0.24 % | 0.48 % | met |
| logic_bench / logic_reset | 0 | 0 failures / 0 unknown outputs | | | met |
| route, slack slow / fast (OpenROAD, 5% derate) | 0, >= 0 ns | 0 violations, +0.213 / +0.120 ns | | | met |
| logic_power from the activity of steady regulation, 50 uA (reported) | | 38 uW | | | |

The project's own rows, S9 (doc/design_review.rst): each settled loadreg level without a search
and within 10 mV p-p at every corner, VIN and sample: **missed** at fast_hot VIN 1.1 V (2 searches,
12.2 mV at 1 mA) and slow_cold VIN 1.3 V (10.1 mV at the start-up level), and in some mismatch
samples (searches in 3 of 10, up to 4; 20.0 mV and 11.1 mV in 2 of 10, the 20.0 mV in the 1 mA
level of sample 3 at VIN 1.1 V, where set W12's droop landing comes out low); the other four cases
0 searches and 4.8 to 7.8 mV ([cause](doc/failures/ctrl_rebuild_rule_sets.md),
[sample 3](doc/failures/ctrl_step_landing_high.md)). Step recovery at ss, 105 C, VIN 1.1 V 1.02 and
1.01 us, and at typical after the edge at 9.01 us 0.64 us (at most 2). Start-up overshoot at 0.5 mA
14.7 / 2.4 / 11.5 mV (at most 50); start-up into 1 mA at slow_cold 4.63 us; no search in steady
state at 0.5 mA; EN low gives code 0 with CLKD running (20 edges in 2 us); the step's VDROOP
crossing 31.7 to 33.1 ns after the rising edge (rows 20 to 40); CLKD 1.70 to 2.88 ns after the
slowest 1 mV decision; CLKU - CLKD 4.83 to 8.34 ns; CLKU 7.85 to 13.50 ns after CLK; kick shift
0.75 mV; the model's own undershoot from the block benches at tt 69.9 mV (at most 120); logic power
38 uW against the plan's 10 uW (**missed**, [note](doc/failures/flow_b14_power.md)). Every row,
corner and sample of S9: [doc/datasheet_figures.md](doc/datasheet_figures.md); the datasheet:
[doc/datasheet.md](doc/datasheet.md); the design review table:
[doc/design_review.rst](doc/design_review.rst); records outside CI (the step at ten phases, EN and
RST_N under 1 mA): [doc/records.md](doc/records.md); the crossings of the corners, the step at every
crossing of VIN and temperature among them (72 runs, at most 114.3 mV and 1.45 us):
[doc/crossings.md](doc/crossings.md).

## Commands

    make sim      # the whole regulator at tt from reset, 0.5 mA: prints its figures, writes build/sim/startup_tt.png
    make check    # the project's tests (pytest), then `signoff run` on each configuration in signoff/

`make check` is the test command; `.ci/run` installs the Python packages it uses and calls it.
Other targets: `make build` (the leaf netlists from xschem, the drawn array's GDS and the controller's
Verilator library), `make layout` (the GDS alone), `make pex` (array_core's extraction less its
shorted dummies, the drivers' fingers merged: the netlist the whole-IP benches simulate), `make
model` (the loop model's records and the controller's score table), `make model-fits` (the model's
corner table from the model_blocks bench), `make reset` (the controller's reset test in Icarus),
`python3 model/logic_bench.py` (the self-checking logic bench), and outside CI: `make step-sweep`
(the step at ten phases on transistors beside the model, fast_hot and slow_cold; JOBS cores),
`make step-crossings` (the step at every crossing of VIN and temperature, three phases and two
states of the limit cycle),
`make en-toggle` (EN and RST_N pulsed under 1 mA at each corner), `make crossings` (each block's
shortest bench and start-up at the crossings of the corners), `make comp-noise` (the comparator's
noise estimate from .noise). `python3 doc/make_datasheet.py SPEC_DIR LABEL` writes the datasheet's
table from a sign-off run, `python3 doc/make_plots.py` its DNL and ripple curves, and
`python3 benches/plot_ip.py` a whole-IP waveform.

## Tools it needs

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at the corners of
  `signoff/elbow_rail.limits.toml` (and, for the drawn array, DRC, LVS and extraction with
  `signoff/array_core.limits.toml`) and judges every figure against the specification. Its last line
  is the verdict: **only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that everything that
  failed is on the pending list, `SIGNOFF FAIL` that something failed that is not.
- ngspice 45 with its XSPICE code models and `vlnggen`; Verilator 5; Icarus Verilog 13; xschem;
  Yosys (with read_slang) and OpenROAD-flow-scripts in `$FLOW_HOME`; Magic (the layout script) and
  KLayout (its PNG, and signoff's DRC); the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run` installs them).

## Where things are

`cells/` xschem leaves and symbols · `spice/` the levels above them · `layout/` the drawn array (Magic
Tcl) and its strap calculation · `rtl/` the controller and its
d_cosim wrapper · `model/` the loop model · `benches/` ngspice decks and their measurement scripts ·
`flow/` the controller's OpenROAD configuration, constraints and script · `signoff/` configuration,
locked limits, pending list · `tests/` unit tests, cases, the logic's reset test · `doc/` block notes,
the design review table (`doc/design_review.rst`), failure notes (`doc/failures/`), plots.
