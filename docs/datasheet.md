# elbow-rail datasheet (first cut)

Digital LDO hard IP, IHP SG13G2 (sg13_lv devices, sg13g2_stdcell controller).
VIN 1.1 to 1.3 V, VOUT 0.9 V (= VREF), 50 uA to 1 mA into 1 nF + 0.1 ohm (off the IP), 10 MHz
clock, -40 to 105 C. Status: schematic only (xschem leaves and SPICE levels with estimated wire
loads); the array is not drawn yet; several rows of the specification are not met yet (below, and
`signoff/pending`).

Every figure names its run and its source. Run **S2** is `signoff run signoff/elbow_rail.toml` at
commit S2_COMMIT (schematic, ngspice 45, the kit's corner models; tt = typical, 1.2 V, 27 C;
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

MAIN_TABLE

## Every row, corner and sample of run S2

The table generated from S2's values (docs/make_datasheet.py) is in
[datasheet_figures.md](datasheet_figures.md).

## Curves

- Start-up at tt, 0.5 mA (S2, schematic): ![startup](plots/ip_startup_tt.png)
- Load step 50 -> 500 uA and release at tt (S2, schematic): ![step](plots/ip_step_tt.png)
- Load walk at tt, VIN 1.3 V (S2, schematic): ![loadreg](plots/ip_loadreg_tt_1v3.png)
- Loop model records: limit cycle and ten step phases (model): docs/controller.md.
