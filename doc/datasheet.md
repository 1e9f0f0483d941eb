# elbow-rail datasheet

Digital LDO hard IP, IHP SG13G2 (sg13_lv devices, sg13g2_stdcell controller).
VIN 1.1 to 1.3 V, VOUT 0.9 V (= VREF), 50 uA to 1 mA into 1 nF + 0.1 ohm (off the IP), 10 MHz
clock, -40 to 105 C. The comparators are schematic (xschem leaves with estimated wire loads);
array_core is drawn (Magic Tcl, 95.4 x 77.8 um, 7,422 um2) and simulated from its extracted layout
(capacitance only); the controller is RTL, cosimulated by d_cosim and Verilator, and placed and
routed by OpenROAD (its power from the routed netlist). Rows not met stand in `signoff/pending`.

**Sources.** Every figure names its run and its source:
- **S9**: `signoff run signoff/elbow_rail.toml` inside `.ci/run` on a fresh clone of commit 7290659
  (24 Dec 2026, controller set W12; ngspice 45 with the kit's corner models; tt = typical, 1.2 V, 27 C; slow_cold = ss,
  1.1 V, -40 C; fast_hot = ff, 1.3 V, 105 C; fixed-seed mismatch where a row asks; array_core
  from its extraction less the 69 dummies whose four terminals are one net, the drivers' parallel
  fingers merged). The same .ci/run signed off the drawn array alone (`signoff run
  signoff/array_core.toml`, SIGNOFF PASS).
- **S10**: the same on commit c5a8f22, whose circuits differ from S9's only in array_core's Metal5
  VIN straps (2.35 um wide, 0.25 um apart, for the kit's Mn.e). Every row's verdict is S9's, and its
  figures differ from S9's by at most 0.62 mV in the ripple rows and 0.05 mV in the other rows in mV
  (the README gives the rest); the figures here are S9's.
- **S6**: the same on commit 771f9bd, with controller set T5 and the drivers' fingers still split
  in the simulated netlist; the DNL plot below.
- **SW** and **EN**: the records outside CI (doc/records.md): the step at ten clock phases on
  transistors beside the model, and EN and RST_N pulsed under 1 mA.
- **XS1**: the step at every crossing of VIN 1.1 / 1.3 V and -40 / 105 C with tt, ss and ff
  transistors, three phases and two states of the limit cycle, 72 runs (doc/crossings.md).
- **M**: the loop model (`python3 model/run.py`, rule set W12, corner table model/fits.csv from the
  model_blocks bench: fifteen cases, each corner and the crossings of process and temperature at
  VIN 1.1 and 1.3 V, and tt at 1.2 V), marked model.

## Pins

| pin | kind | meaning |
|---|---|---|
| VIN, VSS | supply | 1.1 to 1.3 V; feeds the array, drivers, comparators and the controller |
| VOUT | analog out | regulated rail, 0.9 V |
| VREF | analog in | 0.9 V; source resistance up to 10 kohm |
| VDROOP | analog in | droop window, nominal VREF - 30 mV = 0.87 V; source up to 10 kohm |
| CLK | digital in | 10 MHz, 0 to VIN |
| RST_N | digital in | low: controller cleared, code 0; asserted at once, released through two flops |
| EN | digital in | high: regulate. Low: code 0 (array off), comparator cores held; CLKD/CLKU keep running. Two flops |
| D[7:0] | digital out | the control word; bit i on turns on 2^i units |

## Main figures (S9)

| row (specification) | limit | tt | slow_cold | fast_hot | source | status |
|---|---|---|---|---|---|---|
| function: mean VOUT error at 0.5 mA after start-up | 20 mV | 0.59 mV | 0.88 mV | 0.79 mV | schematic + extracted | met |
| startup, enable to within 20 mV, 0.5 mA | 10 us | 3.47 us | 3.26 us | 2.46 us | schematic + extracted | met |
| ripple at 0.5 mA, peak to peak | 10 mV | 5.35 mV | 2.80 mV | 5.04 mV | schematic + extracted | met |
| regulation, worst settled level 50 uA..1 mA, VIN 1.1 / 1.3 V | 20 mV | 0.97 / 0.92 mV | 0.71 / 1.53 mV | 4.05 / 0.90 mV | schematic + extracted | met |
| regulation_mismatch, tt, 5 seeds, VIN 1.1 / 1.3 V | 20 mV | 1.31 to 8.39 / 0.65 to 8.60 mV | | | schematic + extracted | met |
| undershoot, 50 -> 500 uA, 10 ns edge, VDROOP crossed 20 to 40 ns after CLK | 200 mV (stretch 120) | 65.9 mV | 84.3 mV | 62.3 mV | schematic + extracted | met (stretch met) |
| recovery to within 20 mV | 2 us | 0.49 us | 0.68 us | 0.42 us | schematic + extracted | met |
| recovery at ss, 105 C, VIN 1.1 V, VDROOP 0 / 10 ns after CLK (slow_cold column); typical with the step after the edge at 9.01 us (tt column) | 2 us | 0.64 us | 1.02 / 1.01 us | | schematic + extracted | met |
| full_scale, code 255, VIN 1.1 V, VOUT 0.9 V | 1.3 mA | | 2.02 mA | | extracted | met |
| dnl, 20 seeds at each corner, VIN 1.2 V | 0.5 LSB | worst 0.162 LSB over the 60 runs (0.177 in the array_core configuration's 60) | | | extracted | met |
| iq, analog supply current less the load, 50 uA | 12 uA (stretch 6) | 3.29 uA | | | schematic + extracted | met (stretch met) |
| model_agreement, the model's undershoot against the transistors' | 15 % | 0.39 % | 0.24 % | 0.48 % | model against schematic + extracted | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | RTL (Icarus) | met |
| route, slack slow / fast | 0, >= 0 ns | 0 violations, +0.213 / +0.120 ns | | | routed netlist, the kit's Liberty | met |
| logic power, steady regulation at 50 uA (reported) | | 38 uW | | | routed netlist, typical Liberty, activity from the loop model | |

Settled load walk (loadreg bench, each level judged over its last 1.5 us, S9): no search and at
most 10 mV p-p at four of the six corner and VIN cases (4.8 to 7.8 mV); **missed** at fast_hot VIN
1.1 V (2 searches and 12.2 mV at 1 mA) and slow_cold VIN 1.3 V (10.1 mV at the first level, 50 uA),
and in mismatch samples at tt (searches in 3 of 10, up to 4; 20.0 mV and 11.1 mV p-p in 2 of 10:
in sample 3 at VIN 1.1 V the droop to 1 mA lands about 30 codes under the load and the track walks
the rest one code a period through the judged window, plot below).

## Power and efficiency (S9, tt, 50 uA load)

| part | figure | source |
|---|---|---|
| analog quiescent current (comparators, bias, drivers, array leakage) | 3.29 uA | iq bench, schematic + extracted |
| VIN current with the 50 uA load | 52.9 uA | iq bench |
| controller, from the activity of steady regulation | 38.0 uW (the flow bench prints 38), 31.7 uA at 1.2 V | flow bench: routed netlist, SPEF, typical Liberty, VCD of 10 us at 50 uA from the loop model |
| controller at the flow's default activity (for comparison only) | 4.96 mW | flow bench |
| current efficiency at 50 uA, analog alone | 93.8 % | (52.9 - 3.29) / 52.9 |
| current efficiency at 50 uA, with the controller | 58.6 % | 49.6 / (52.9 + 31.7) |

The controller draws ten times the analog part: at 50 uA the limit cycle changes the code in every
period, and twelve flops that follow it draw about 10 uW alone (doc/failures/flow_b14_power.md).
The plan's budget of 10 uW is missed (pending).

## Load transients

On transistors (S9, one phase, the step placed so that VOUT crosses VDROOP about 30 ns after a
rising CLK edge): 65.9 / 84.3 / 62.3 mV undershoot and 0.49 / 0.68 / 0.42 us recovery at tt /
slow_cold / fast_hot. Over ten phases on transistors (SW, fast_hot and slow_cold):
at most 95.1 mV and 0.94 us (doc/records.md). At every crossing of VIN and temperature with tt, ss
and ff transistors, three phases and two states of the limit cycle (XS1, 72 steps): at most
114.3 mV (ss, 105 C, VIN 1.1 V) and 1.45 us (the same crossing, VDROOP crossed 31 ns after the
edge), so the rows undershoot and recovery hold at each (doc/crossings.md). On the model (M),
1200 steps over fifteen cases, ten phases and eight consecutive periods of the limit cycle: at
most 118.7 mV and 1.69 us.

Undershoot against load step and capacitor (M: `python3 model/run.py fom`, the worst of ten
phases, 50 uA to the load named, each corner at its own VIN):

| step to | C | tt, 1.2 V | slow_cold, 1.1 V | fast_hot, 1.3 V |
|---|---|---|---|---|
| 250 uA | 0.47 nF | 70 mV | 71 mV | 64 mV |
| 250 uA | 1 nF | 49 mV | 48 mV | 46 mV |
| 250 uA | 2.2 nF | 37 mV | 38 mV | 37 mV |
| 500 uA | 0.47 nF | 129 mV | 143 mV | 119 mV |
| 500 uA | 1 nF | 86 mV | 91 mV | 74 mV |
| 500 uA | 2.2 nF | 54 mV | 60 mV | 50 mV |
| 1000 uA | 0.47 nF | 394 mV | 447 mV | 370 mV |
| 1000 uA | 1 nF | 222 mV | 248 mV | 204 mV |
| 1000 uA | 2.2 nF | 126 mV | 149 mV | 114 mV |

Figure of merit (Hazucha's, T_R = C dV / dI, FOM = T_R Iq / dI; dI = 450 uA, C = 1 nF, tt, S9):
T_R = 146 ns; FOM = 1.07 ns with the analog Iq alone, 11.4 ns with the controller's 31.7 uA. The
controller's constants (the +32 droop jump, the 4-code climb) assume 1 nF: at 2.2 nF the model
recovers within 20 mV only after more than 5 us at some phases.

## Every row, corner and sample of run S9

The table generated from S9's values (doc/make_datasheet.py) is in
[datasheet_figures.md](datasheet_figures.md).

## Curves

- Start-up at tt, 0.5 mA (S9, startup bench): ![startup](plots/ip_startup_tt.png)
- Load walk at tt, VIN 1.3 V (S9, loadreg bench): ![loadreg](plots/ip_loadreg_tt_1v3.png)
- Load walk at fast_hot, VIN 1.1 V, where the settled levels still miss (S9): ![loadreg worst](plots/ip_loadreg_fast_hot_1v1.png)
- Load walk at tt, VIN 1.1 V, mismatch sample 3, the low landing after the droop to 1 mA (S9): ![loadreg sample 3](plots/ip_loadreg_tt_1v1_s3.png)
- Load step 50 -> 500 uA at the worst of ten phases on transistors (SW): ![step](plots/ip_step_worst.png)
- Load step 50 -> 500 uA at the slowest recovery of the crossings (XS1, ss, 105 C, VIN 1.1 V): ![step at ss, 105 C](plots/ip_step_ss_hot.png)
- Loop model, the same step at the worst phase at each corner (M): ![model step](plots/ctrl_step.png)
- DNL and INL, the worst seed at each corner (S6, extracted array_core): ![dnl](plots/array_dnl_inl.png)
- Ripple against load in steady state (M, limit record, nominal offsets): ![ripple](plots/ctrl_ripple.png)
- The drawn array_core (layout/array_core.tcl): ![layout](plots/array_core_layout.png)
