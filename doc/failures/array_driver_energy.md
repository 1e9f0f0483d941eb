# array_core: gate drivers and unit gates drew 1.6 uA in a limit cycle across a carry

**Seen** (scratch transient, schematic, tt, VIN 1.2 V, VOUT held at 0.9 V, gate_drv + pmos_array with the
wire loads of spice/array_core.spice, the code changed every 100 ns through 4 kohm, first pattern period
skipped): with the first sizing (unit W 1.1 L 2.0 um, every driver stage tapered for least delay,
f = (C_load / 3.5 fF)^(1/3), three stages on bits 2 to 7) the driver supply drew 1.59 uA for the
code pattern 6, 7, 8, 5 repeated, 0.50 uA for 5, 6 and 0.34 uA for 5, 6, 7, 4. The budget for the
drivers in the limit cycle is 1 uA.

**Cause.** Every unit turned off charges its gate from VIN (about 20 fC at WL 2.2 um2, from the 6, 7, 8, 5 pattern with and without the array), and a carry
(7 to 8, 8 to 5) turns off up to 8 units at once. The same pattern without the array still drew
0.76 uA: 0.37 uA into the estimated gate wires and 0.38 uA into the drivers' own stages, whose
delay-optimal taper (fan-out 2 to 3 on bits 2 to 4) made the internal nodes as large as the load.

**Fix.** Unit WL 1.8 um2 (W 1.0, L 1.8; sigma(I)/I 0.50 % at worst, still inside DR-8's 0.75 %); bits 0 to 2
one stage only (no internal node); bits 3 to 7 a last stage at fan-out 12 and a middle stage at the
geometric mean. D to G delay stays under 0.7 ns at ss, -40 C, 1.1 V. The same patterns now draw
1.14 uA (6, 7, 8, 5), 0.43 uA (5, 6), 0.30 uA (5, 6, 7, 4), 0.55 uA (3, 4, 5, 2).

**Still open.** A limit cycle that straddles the 7/8 carry every period stays over 1 uA. At tt and VIN 1.2 V
the 50 uA load sits near code 5 (LSB 10.7 uA), where the patterns measured stay at 0.3 to 0.55 uA. At VIN 1.1 V
(LSB 6.9 uA) it sits near code 7. The loop model must count the charge per bit (doc/blocks/array_core.md) in
its quiescent-current record. A smaller unit (W 0.9 L 1.6, sigma 0.56 %) would take about 20 % off the unit share.
