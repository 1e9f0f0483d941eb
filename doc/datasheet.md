# elbow-rail datasheet (first cut)

Digital LDO hard IP, IHP SG13G2 (sg13_lv devices, sg13g2_stdcell controller).
VIN 1.1 to 1.3 V, VOUT 0.9 V (= VREF), 50 uA to 1 mA into 1 nF + 0.1 ohm (off the IP), 10 MHz
clock, -40 to 105 C. Status: the comparators are schematic (xschem leaves with estimated wire
loads); array_core is drawn (Magic Tcl, 95.4 x 77.8 um, 7,422 um2) and simulated from its
extracted layout (capacitance only); several rows of the specification are not met yet (below,
and `signoff/pending`).

Every figure names its run and its source. Run **S5** is `signoff run signoff/elbow_rail.toml`
inside `.ci/run` on a fresh clone of commit 3e87603 (ngspice 45, the kit's corner models; tt = typical, 1.2 V, 27 C; slow_cold = ss,
1.1 V, -40 C; fast_hot = ff, 1.3 V, 105 C; mismatch with fixed seeds where a row asks; array_core
from its extraction less the 69 dummies whose four terminals are one net); the same .ci/run signed
off the drawn array alone (`signoff run signoff/array_core.toml`, SIGNOFF PASS). Model figures
come from the loop model (`make model`; doc/controller.md), marked model.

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

## Main figures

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

Other figures of S5 (schematic comparators, extracted array): at the 50 uA load, tt, the analog
part draws 54.7 uA from VIN (iq bench, iin_ua), a current efficiency of 50 / 54.7 = 91 % with the
logic left out (the controller is simulated as logic, drawing nothing; the flow reports its power
from default activity, 103 uW, not yet from the activity of steady regulation); undershoot
123 to 134 mV for the 450 uA step into 1 nF, against 450 uA x 100 ns / 1 nF = 45 mV from sensing
alone (Huang and Lu, "An Overview of Digital Low Drop-out Regulator Design", section III.A); the
comparator's input-referred noise 0.42 mV rms, an estimate from .noise at an integration-phase bias
(doc/blocks/sa_comp.md), beside its offset sigma of 4.74 mV (20 seeds, comp bench, S3).

## Every row, corner and sample of run S5

The table generated from S5's values (doc/make_datasheet.py) is in
[datasheet_figures.md](datasheet_figures.md).

## Curves

- Start-up at tt, 0.5 mA (S5): ![startup](plots/ip_startup_tt.png)
- Load step 50 -> 500 uA and release at tt (S5): ![step](plots/ip_step_tt.png)
- Load walk at tt, VIN 1.3 V (S5; the searches of R-1 show in the code): ![loadreg](plots/ip_loadreg_tt_1v3.png)
- The drawn array_core (layout/array_core.tcl): ![layout](plots/array_core_layout.png)
- Loop model records: limit cycle and ten step phases (model): doc/controller.md.
