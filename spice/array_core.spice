* array_core: the 8-bit binary-weighted PMOS switch array of elbow-rail with its gate drivers.
* The block that is drawn (common-centroid); this is its schematic level, which LVS compares with the layout.
*
* Ports (MSB first): D7..D0 the control word from the controller's flops (bit i on = 2^i units on),
*   VOUT the regulated rail, VDD = VIN (array sources, n-well and drivers), VSS.
* Leaves: gate_drv (cells/gate_drv.sch), pmos_array (cells/pmos_array.sch), netlisted by xschem and
*   concatenated ahead of this file (make build/array_core.spice).
*
* Drawn: layout/array_core.tcl (make layout). The wires are the extracted layout's; this level holds
* no wire-load estimates (ideal elements have no place in the drawn block's netlist, and extraction
* gives the real ones). The estimates of the first cut and what extraction gave instead are in
* doc/blocks/array_core.md.
.subckt array_core D7 D6 D5 D4 D3 D2 D1 D0 VOUT VDD VSS
xdrv D7 D6 D5 D4 D3 D2 D1 D0 G7 G6 G5 G4 G3 G2 G1 G0 VDD VSS gate_drv
xarr G7 G6 G5 G4 G3 G2 G1 G0 VOUT VDD pmos_array
.ends array_core
