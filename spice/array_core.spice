* array_core: the 8-bit binary-weighted PMOS switch array of elbow-rail with its gate drivers.
* The block that is drawn (common-centroid); this is its schematic level, with estimated wire loads.
*
* Ports (MSB first): D7..D0 the control word from the controller's flops (bit i on = 2^i units on),
*   VOUT the regulated rail, VDD = VIN (array sources, n-well and drivers), VSS.
* Leaves: gate_drv (cells/gate_drv.sch), pmos_array (cells/pmos_array.sch), netlisted by xschem and
*   concatenated ahead of this file (make build/array_core.spice).
*
* Estimated wire loads (plain capacitors to VSS: parasitics of wires not yet drawn; extraction replaces
* them once the block is drawn). Floor plan assumed: 18 x 18 unit cells (16 x 16 common-centroid grid
* with a ring of dummies), unit cell (W 1.0 um, L 1.8 um) about 3.0 um (along L) x 2.0 um (along W),
* about 54 x 36 um; the drivers in a column beside it. Metal2 and Metal3 at about 0.1 fF/um with fringe.
*  - G7..G4: bits with 16 or more units have a unit in every row of the grid: one gate line through
*    all 18 rows (about 18 x 50 um) plus the feed from the driver: about 0.9 mm, 90 fF.
*  - G3..G0: units in 8, 4, 2, 1 rows near the centre: a proportional share plus a 40 um feed.
*  - VOUT and VDD: a strap per row (18 x 54 um, wide for 3 mA) plus a symmetric feed from both
*    sides: about 1.1 mm of wide metal, 200 fF each.
*  - D7..D0: pin to driver input, about 50 um, 5 fF each.
.subckt array_core D7 D6 D5 D4 D3 D2 D1 D0 VOUT VDD VSS
xdrv D7 D6 D5 D4 D3 D2 D1 D0 G7 G6 G5 G4 G3 G2 G1 G0 VDD VSS gate_drv
xarr G7 G6 G5 G4 G3 G2 G1 G0 VOUT VDD pmos_array
* gate lines
cw_g7 G7 VSS 90f
cw_g6 G6 VSS 90f
cw_g5 G5 VSS 90f
cw_g4 G4 VSS 90f
cw_g3 G3 VSS 50f
cw_g2 G2 VSS 28f
cw_g1 G1 VSS 16f
cw_g0 G0 VSS 10f
* output and supply feeds
cw_vout VOUT VSS 200f
cw_vdd VDD VSS 200f
* control inputs, pin to driver
cw_d7 D7 VSS 5f
cw_d6 D6 VSS 5f
cw_d5 D5 VSS 5f
cw_d4 D4 VSS 5f
cw_d3 D3 VSS 5f
cw_d2 D2 VSS 5f
cw_d1 D1 VSS 5f
cw_d0 D0 VSS 5f
.ends array_core
