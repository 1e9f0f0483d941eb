# elbow-rail datasheet (first cut)

Digital LDO hard IP, IHP SG13G2 (sg13_lv devices, sg13g2_stdcell controller).
VIN 1.1 to 1.3 V, VOUT 0.9 V (= VREF), 50 uA to 1 mA into 1 nF + 0.1 ohm (off the IP), 10 MHz
clock, -40 to 105 C. Status: schematic only (xschem leaves and SPICE levels with estimated wire
loads); the array is not drawn yet; several rows of the specification are not met yet (below, and
`signoff/pending`).

Every figure names its run and its source. Run **S3** is `signoff run signoff/elbow_rail.toml` at
commit 6f11cd8 (schematic, ngspice 45, the kit's corner models; tt = typical, 1.2 V, 27 C;
slow_cold = ss, 1.1 V, -40 C; fast_hot = ff, 1.3 V, 105 C; mismatch with fixed seeds where a row
asks). Model figures come from `make model` (the loop model, from the model).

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
| function_tt: mean VOUT error at 0.5 mA after start-up | 20 mV | 0.65 mV | | | met |
| function (every corner) | 20 mV | 0.65 mV | no figure | 0.91 mV | open |
| startup, enable to within 20 mV, 0.5 mA | 10 us | 4.35 us | no figure | 1.48 us | open |
| ripple at 0.5 mA, peak to peak | 10 mV | 5.37 mV | no figure | 5.04 mV | open |
| regulation, worst level 50 uA..1 mA, VIN 1.1 / 1.3 V | 20 mV | no figure / 33.0 mV | 15.6 mV / no figure | 13.6 / 27.0 mV | open |
| regulation_mismatch, tt, 5 seeds, VIN 1.1 / 1.3 V | 20 mV | 10.8-21.0 / 28.9-40.1 mV (one run no figure) | | | open |
| undershoot, 50 -> 500 uA, 10 ns edge | 200 mV (stretch 120) | 67.0 mV | no figure | 57.9 mV | open |
| recovery to within 20 mV | 2 us | 0.31 us | no figure | 0.23 us | open |
| full_scale, VIN 1.1 V, VOUT 0.9 V (extracted layout asked) | 1.3 mA | | 2.02 mA | | met on the schematic |
| dnl, 20 seeds each corner, VIN 1.2 V (extracted layout asked) | 0.5 LSB | worst 0.21 LSB over all 60 runs | | | met on the schematic |
| iq at 50 uA, tt | 12 uA (stretch 6) | no figure (S3); 2.99 uA in the previous whole run (commit 0ca9b10) | | | open |
| model_agreement | 15 % | model bench not built | | | open |
| logic_bench / logic_reset | 0 | not built / 0 unknown outputs | | | open / met |
| route, slack slow / fast (OpenROAD, 5% derate) | 0, >= 0 ns | 0 violations, +0.062 / +0.124 ns | | | met |
| logic_power (reported) | | 52.6 uW | | | |


## Every row, corner and sample of run S3

The table generated from S3's values (docs/make_datasheet.py) is in
[datasheet_figures.md](datasheet_figures.md).

## Curves

- Start-up at tt, 0.5 mA (S3, schematic): ![startup](plots/ip_startup_tt.png)
- Load step 50 -> 500 uA and release at tt (S3, schematic): ![step](plots/ip_step_tt.png)
- Load walk at tt, VIN 1.3 V (S3, schematic): ![loadreg](plots/ip_loadreg_tt_1v3.png)
- Loop model records: limit cycle and ten step phases (model): docs/controller.md.
