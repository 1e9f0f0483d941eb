* array_core: PMOS switch array with gate drivers

* Drawn (layout/array_core.tcl), so this level carries no wire-load estimates; extraction gives them.
.subckt array_core D7 D6 D5 D4 D3 D2 D1 D0 VOUT VDD VSS
xdrv D7 D6 D5 D4 D3 D2 D1 D0 G7 G6 G5 G4 G3 G2 G1 G0 VDD VSS gate_drv
xarr G7 G6 G5 G4 G3 G2 G1 G0 VOUT VDD pmos_array
.ends array_core
