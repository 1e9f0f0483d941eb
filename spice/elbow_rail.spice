* elbow_rail: the whole digital LDO (IHP SG13G2), the level above the leaf cells.
*
* Blocks (Architecture, "Block diagram"):
*   xcmp_reg    sa_comp   INP = VREF,   INN = VOUT, Q = UP     (UP = 1: VOUT below VREF)
*   xcmp_droop  sa_comp   INP = VDROOP, INN = VOUT, Q = DROOP  (DROOP = 1: VOUT below the window)
*   xctrl       ctrl_cosim  the controller (rtl/elbow_rail_ctrl.sv) through d_cosim and Verilator;
*                         UP and DROOP captured on CLKD, the code updated on CLKU
*   xarr        array_core  gate drivers and the 255-unit sg13_lv PMOS array
* Every block is supplied from VIN; VSS is the IP's one ground pin (the iq bench measures it).
*
* Pins: VIN VSS VOUT VREF VDROOP CLK RST_N EN D7 D6 D5 D4 D3 D2 D1 D0
*
* Wire loads are estimates for a compact floorplan (comparators beside the array, controller
* beside them): about 0.2 fF per um of minimum Metal2 wire plus the pins on the net.

.subckt elbow_rail VIN VSS VOUT VREF VDROOP CLK RST_N EN D7 D6 D5 D4 D3 D2 D1 D0

* Both comparators take the same CLK; each makes its own CLKD/CLKU chain (the plan budgets
* two chains). The controller runs on xcmp_reg's CLKD (capture) and CLKU (update); the
* droop comparator's taps are left loaded like the used ones so the two cells stay alike.
xcmp_reg   CLK CMP_EN VREF   VOUT UP    UPB    CLKD  CLKU  VIN VSS sa_comp
xcmp_droop CLK CMP_EN VDROOP VOUT DROOP DROOPB CLKD2 CLKU2 VIN VSS sa_comp

* VOUT is sensed by its own line from the array's output to both INN pins (about 60 um of
* Metal2): its capacitance is estimated, its resistance (a few ohm) is left out.
Csense VOUT VSS 12f

* Loads on the unused taps of the droop comparator: the same as xcmp_reg's taps see from the
* controller's clock pins and wiring (see ctrl_cosim), so both chains are loaded alike.
Cclkd2 CLKD2 VSS 10f
Cclku2 CLKU2 VSS 10f
* The unused inverted outputs drive a short stub each.
Cupb   UPB    VSS 2f
Cdrb   DROOPB VSS 2f

* The controller. Its outputs enter the drivers through a buffer's drive resistance (inside
* ctrl_cosim); the control word leaves the IP on D7..D0 from the same nets.
xctrl CLKD CLKU RST_N EN UP DROOP D7 D6 D5 D4 D3 D2 D1 D0 CMP_EN VIN VSS ctrl_cosim

* The array with its drivers: the block that is drawn.
xarr D7 D6 D5 D4 D3 D2 D1 D0 VOUT VIN VSS array_core

* The CLK line from the pin to both comparators' clock buffers (about 100 um of Metal2).
Cclk    CLK    VSS 20f
* Pin and wire loads of the slow inputs (the pad ring is not part of the IP).
Cvref   VREF   VSS 20f
Cvdroop VDROOP VSS 20f
Crst    RST_N  VSS 5f
Cen     EN     VSS 5f
.ends elbow_rail
