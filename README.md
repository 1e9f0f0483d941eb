# elbow-rail

A digital low-dropout regulator hard IP in IHP SG13G2, made to hold a 0.9 V always-on logic rail from a
1.1 to 1.3 V core supply, for loads of 50 uA to 1 mA, from -40 to 105 C, and is specified to draw only
microamps itself. Two StrongARM comparators sample VOUT against VREF and against a droop window 30 mV below it
at 10 MHz; a controller in SystemVerilog (sg13g2_stdcell, supplied from VIN) runs a proportional-
derivative track and a successive-approximation recursive search on an 8-bit word; the word switches
a binary-weighted array of 255 sg13_lv PMOS units through inverter gate drivers.

Status: second cut. The whole circuit runs on its transistors in ngspice at the three corners, with
the controller acting through d_cosim and Verilator; array_core is drawn (layout/array_core.tcl) and
signs off alone on its extracted layout (signoff/array_core.toml), and the whole-IP configuration
simulates that extraction less its shorted dummies (make pex). The comparators stay schematic. What is not met or not built
stands in `signoff/pending`, which `make check` prints with the sign-off's verdict.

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
| controller | `rtl/elbow_rail_ctrl.sv` | track PD and a search that keeps a bracket of codes; UP/DROOP captured on CLKD, code updated on CLKU ([notes](doc/controller.md)) |
| ctrl_cosim | `spice/ctrl_cosim.spice`, `rtl/elbow_rail_cosim.v` | the controller in ngspice: d_cosim, Verilator library, bridges at VIN's levels |
| elbow_rail | `spice/elbow_rail.spice` | the whole IP |
| loop model | `model/` | real-number SystemVerilog model that runs the RTL in the loop (Icarus) |

## Results

Run **S5**: `signoff run signoff/elbow_rail.toml` inside `.ci/run` on a fresh clone of commit
3e87603 (22 Dec 2026; 20.6 minutes on 8 cores, 145 core-minutes of simulation). The comparators are
judged on their **schematic** (xschem leaves with estimated wire loads); array_core on its
**extracted** layout (capacitance only; Magic's extraction less the 69 dummies whose four terminals
are one net), in every bench. tt = typical, 1.2 V, 27 C; slow_cold = ss, 1.1 V, -40 C; fast_hot =
ff, 1.3 V, 105 C. No whole-IP run stopped (Design review, R-3;
[note](doc/failures/ip_timestep_newton.md)). The drawn array alone: `signoff run
signoff/array_core.toml` in the same .ci/run, SIGNOFF PASS (DRC clean, LVS match, worst DNL 0.177
LSB over 60 extracted runs).

| row (specification) | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_tt: mean VOUT error at 0.5 mA after start-up | 20 mV | 0.67 mV | | | met |
| function (every corner) | 20 mV | 0.67 mV | 0.94 mV | 0.78 mV | met |
| startup, enable to within 20 mV, 0.5 mA | 10 us | 2.67 us | 2.46 us | 1.48 us | met |
| ripple at 0.5 mA, peak to peak | 10 mV | 5.36 mV | 2.79 mV | 5.05 mV | met |
| regulation, worst level 50 uA..1 mA, VIN 1.1 / 1.3 V | 20 mV | 10.0 / 14.5 mV | 4.7 / **38.6** mV | 11.3 / 8.8 mV | open |
| regulation_mismatch, tt, 5 seeds, VIN 1.1 / 1.3 V | 20 mV | 6.0-18.3 / **12.0-45.7** mV | | | open |
| undershoot, 50 -> 500 uA, 10 ns edge | 200 mV (stretch 120) | 123.2 mV | 134.1 mV | 127.3 mV | met (stretch missed) |
| recovery to within 20 mV | 2 us | 0.72 us | 1.98 us | **2.21 us** | open |
| full_scale, VIN 1.1 V, VOUT 0.9 V | 1.3 mA | | 2.02 mA (extracted) | | met |
| dnl, 20 seeds each corner, VIN 1.2 V | 0.5 LSB | worst 0.186 LSB over all 60 runs (extracted) | | | met |
| iq at 50 uA, tt | 12 uA (stretch 6) | 3.29 uA | | | met (stretch met) |
| model_agreement | 15 % | model bench not built | | | open |
| logic_bench / logic_reset | 0 | not built / 0 unknown outputs | | | open / met |
| route, slack slow / fast (OpenROAD, 5% derate) | 0, >= 0 ns | 0 violations, +0.271 / +0.114 ns | | | met |
| logic_power (reported; the flow's default activity) | | 103 uW | | | |

The project's own rows, S5: no search and ripple at most 10 mV in the last half of every loadreg
level (R-1): **missed** at every case, 4 to 11 searches and 55 to 144 mV (the bracket search still
searches while VOUT hovers near VREF; [controller notes](doc/controller.md)); start-up into 1 mA
at slow_cold 4.90 us; no search in steady state at 0.5 mA at every corner; EN low gives code 0 with
CLKD running (20 edges in 2 us) at every corner; the step's VDROOP crossing 30.5 to 36.6 ns after
the rising edge (rows 20 to 40); CLKD 1.70 to 2.88 ns after the slowest 1 mV decision; CLKU - CLKD
4.83 to 8.34 ns; CLKU 7.85 to 13.50 ns after CLK; kick shift 0.75 mV. Every row, corner and sample
of S5: [doc/datasheet_figures.md](doc/datasheet_figures.md); the design review table:
[doc/design_review.rst](doc/design_review.rst); the crossings of the corners (outside CI):
[doc/crossings.md](doc/crossings.md).

Curves (S4): start-up at tt, 0.5 mA:
![startup](doc/plots/ip_startup_tt.png) · the drawn array_core:
![layout](doc/plots/array_core_layout.png)

## Commands

    make sim      # the whole regulator at tt from reset, 0.5 mA: prints its figures, writes build/sim/startup_tt.png
    make check    # the project's tests (pytest), then `signoff run` on each configuration in signoff/

`make check` is the test command; `.ci/run` installs the Python packages it uses and calls it.
Other targets: `make build` (the leaf netlists from xschem, the drawn array's GDS and the controller's
Verilator library), `make layout` (the GDS alone), `make pex` (array_core's extraction less its shorted dummies, the
netlist the whole-IP benches simulate), `make crossings` (each block's shortest bench and
start-up at the crossings of the corners, outside CI; doc/crossings.md), `make comp-noise` (the
comparator's noise estimate from .noise),
`make model` (the loop model's records), `make reset` (the controller's reset test in Icarus).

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
