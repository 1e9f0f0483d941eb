# elbow-rail

A digital low-dropout regulator hard IP in IHP SG13G2. It holds a 0.9 V always-on logic rail from a
1.1 to 1.3 V core supply, for loads of 50 uA to 1 mA, from -40 to 105 C, and draws a few microamps
itself. Two StrongARM comparators sample VOUT against VREF and against a droop window 30 mV below it
at 10 MHz; a controller in SystemVerilog (sg13g2_stdcell, supplied from VIN) runs a proportional-
derivative track and a successive-approximation recursive search on an 8-bit word; the word switches
a binary-weighted array of 255 sg13_lv PMOS units through inverter gate drivers.

Status: first cut. The whole circuit regulates on its transistors at the typical corner in ngspice,
with the controller acting through d_cosim and Verilator. Nothing is drawn yet. What is not met or not
built stands in `signoff/pending`, which `make check` prints with the sign-off's verdict.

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
| sa_comp | `cells/sa_comp.sch` | StrongARM comparator, NMOS pair, SR latch, kick-matched input RC, CLKD/CLKU delay taps, EN gate after the taps ([notes](docs/blocks/sa_comp.md)) |
| gate_drv | `cells/gate_drv.sch` | one inverter chain per bit from VIN, G = not D ([notes](docs/blocks/array_core.md)) |
| pmos_array | `cells/pmos_array.sch` | 255 sg13_lv_pmos units (W/L 1.0/1.8 um), each its own instance, with a ring of dummies |
| array_core | `spice/array_core.spice` | the drivers and the array: the block to be drawn |
| controller | `rtl/elbow_rail_ctrl.sv` | track PD and search; UP/DROOP captured on CLKD, code updated on CLKU ([notes](docs/controller.md)) |
| ctrl_cosim | `spice/ctrl_cosim.spice`, `rtl/elbow_rail_cosim.v` | the controller in ngspice: d_cosim, Verilator library, bridges at VIN's levels |
| elbow_rail | `spice/elbow_rail.spice` | the whole IP |
| loop model | `model/` | real-number SystemVerilog model that runs the RTL in the loop (Icarus) |

## Results

RESULTS_TABLE

## Commands

    make sim      # the whole regulator at tt from reset, 0.5 mA: prints its figures, writes build/sim/startup_tt.png
    make check    # the project's tests (pytest), then `signoff run` on each configuration in signoff/

`make check` is the test command; `.ci/run` installs the Python packages it uses and calls it.
Other targets: `make build` (the leaf netlists from xschem and the controller's Verilator library),
`make model` (the loop model's records), `make reset` (the controller's reset test in Icarus).

## Tools it needs

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at the corners of
  `signoff/elbow_rail.limits.toml` and judges every figure against the specification. Its last line
  is the verdict: **only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that everything that
  failed is on the pending list, `SIGNOFF FAIL` that something failed that is not.
- ngspice 45 with its XSPICE code models and `vlnggen`; Verilator 5; Icarus Verilog 13; xschem;
  Yosys (with read_slang) and OpenROAD-flow-scripts in `$FLOW_HOME`; the IHP SG13G2 kit in
  `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run` installs them).

## Where things are

`cells/` xschem leaves and symbols · `spice/` the levels above them · `rtl/` the controller and its
d_cosim wrapper · `model/` the loop model · `benches/` ngspice decks and their measurement scripts ·
`flow/` the controller's OpenROAD configuration, constraints and script · `signoff/` configuration,
locked limits, pending list · `tests/` unit tests, cases, the logic's reset test · `docs/` block notes,
the review table (`docs/review.md`), failure notes (`docs/failures/`), plots.
