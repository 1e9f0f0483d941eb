* elbow_rail: the whole digital LDO

* Wire loads are estimates for a compact floorplan (comparators beside the array, controller beside
* them), about 0.2 fF per um of minimum Metal2 wire plus the pins on the net.
.subckt elbow_rail VIN VSS VOUT VREF VDROOP CLK RST_N EN D7 D6 D5 D4 D3 D2 D1 D0

* Comparators; the controller runs on xcmp_reg's CLKD and CLKU
xcmp_reg   CLK CMP_EN VREF   VOUT UP    UPB    CLKD  CLKU  VIN VSS sa_comp
xcmp_droop CLK CMP_EN VDROOP VOUT DROOP DROOPB CLKD2 CLKU2 VIN VSS sa_comp

* VOUT sense line to both INN pins (about 60 um of Metal2); its few ohms are left out
Csense VOUT VSS 12f

* Unused taps of xcmp_droop, loaded like xcmp_reg's so the two chains stay alike
Cclkd2 CLKD2 VSS 10f
Cclku2 CLKU2 VSS 10f

* Unused inverted outputs
Cupb   UPB    VSS 2f
Cdrb   DROOPB VSS 2f

* Controller
xctrl CLKD CLKU RST_N EN UP DROOP D7 D6 D5 D4 D3 D2 D1 D0 CMP_EN VIN VSS ctrl_cosim

* Array with its drivers
xarr D7 D6 D5 D4 D3 D2 D1 D0 VOUT VIN VSS array_core

* CLK line to both comparators (about 100 um of Metal2)
Cclk    CLK    VSS 20f

* Pin and wire loads of the slow inputs
Cvref   VREF   VSS 20f
Cvdroop VDROOP VSS 20f
Crst    RST_N  VSS 5f
Cen     EN     VSS 5f
.ends elbow_rail
