# array_core: binary-weighted PMOS switch array with its gate drivers

The block that delivers elbow-rail's output current: the 8-bit control word turns on 2^i PMOS units per
bit i, from VIN into VOUT. It is the block that will be drawn (common-centroid). This is the first cut,
on the schematic only: it is not drawn yet, and every figure below comes from the **schematic** with estimated
wire loads.

## Ports and files

`.subckt array_core D7 D6 D5 D4 D3 D2 D1 D0 VOUT VDD VSS`. D is MSB first, VDD is VIN, and D high turns on 2^i units.

| file | what |
|---|---|
| spice/array_core.spice | the level above the leaves, with estimated wire loads as capacitors |
| cells/gate_drv.sch/.sym | xschem leaf `gate_drv D7..D0 G7..G0 VDD VSS`: an inverter chain per bit from VIN, G = not D |
| cells/pmos_array.sch/.sym | xschem leaf `pmos_array G7..G0 VOUT VDD`: 255 units + 69 dummies, each its own instance |
| benches/array.sp, benches/array_meas.py | bench `array` and its measurements |
| tests/test_array_meas.py, tests/cases/array_* | tests of the measurements, synthetic cases |

`make build/array_core.spice` netlists both leaves with xschem and puts them ahead of spice/array_core.spice.
xschem writes the ports in the order given above, which was checked in the netlists.

## The unit: W 1.0 um, L 1.8 um, ng 1 (W/L 0.56, WL 1.8 um2)

Single-device runs (scratch, kit models, VOUT 0.9 V):

| condition | I_unit | sigma(I)/I (1000 samples, kit mismatch) |
|---|---|---|
| ss, -40 C, VIN 1.1 V (VDS 0.2) | 8.0 uA | 0.52 % (200 samples) |
| ss, -40 C, VIN 1.2 V | 12.6 uA | 0.50 % |
| tt, 27 C, VIN 1.2 V | 10.8 uA | 0.48 % |
| ff, 105 C, VIN 1.2 V | 9.7 uA | 0.46 % |
| ss, 105 C, VIN 1.1 V (a crossing) | about 5.4 uA | |

- **W/L** is set by current. The kit gives about 2.6 times the current that the plan assumed. A W/L 1.2 unit
  gives 16.4 uA at slow_cold (single device), so full scale would be 4.2 mA with a 16 uA LSB. A larger LSB
  widens the limit-cycle ripple, and the full scale it buys is not needed. W/L 0.56 keeps 8.0 uA at
  slow_cold, which is 27 % over the 6.3 uA target. It also keeps the weakest crossing (ss, 105 C, 1.1 V)
  at 1.38 mA full scale, above the 1 mA load plus 50 uA in the 18 kohm resistor.
- **WL** is set by matching against gate charge. The kit's mismatch (delvto 2.2 mV um, factuo
  0.33 % um, and absolute dW and dL) gives sigma(I)/I = 0.50 % at WL 1.8. DR-8 asks for at most 0.75 %,
  so the 1.8x area of DR-8 (about 5.4 um2) is not needed: that figure assumed 1 % at 3 um2, and the kit
  gives 0.4 % there. A larger WL would add gate charge, and gate charge counts in the quiescent current
  (docs/failures/array_driver_energy.md). A first cut at WL 2.2 (W 1.1, L 2.0) gave 0.42 to 0.46 %.
- Expected sigma of the 127-to-128 DNL is sqrt(255) x 0.50 % = 0.080 LSB, so 3 sigma is 0.24 LSB
  against the 0.36 LSB budget. Measured over 20 seeds: sd 0.075 to 0.078 LSB (below).
- **Dummies:** 69 of them. 68 form a ring round the 16 x 16 grid, and 1 fills the grid's spare slot
  (256 - 255). All four terminals are at VDD. With the drain at VDD the dummies put no leakage and no
  junction capacitance on VOUT; their job is the litho and well surroundings of the edge units, and
  a drain at VOUT adds nothing to that.

## The drivers (gate_drv)

- The first stage of every bit is the input stage of sg13g2_buf_1 (W 0.84/0.55 um, L 0.13). The flop
  sees about 3.5 fF through its resistor, like a small cell input.
- Bits 0 to 2 (loads of 32 to 116 fF) have one stage. These bits switch in every limit cycle, and one
  stage has no internal node to charge.
- Bits 3 to 7 have three stages. The last stage drives at fan-out 12 and the middle stage sits at the
  geometric mean. Each stage count is odd, so G = not D.
- Off means G at VIN exactly: the last PMOS holds G at VDD, so the unit has VGS = 0.
- D to G delay at ss, -40 C, 1.1 V (scratch transient, schematic): 0.19 to 0.65 ns over the bits. The
  slowest is bit 2, D falling. G edges (10-90 %) are at most 0.8 ns. At ff, 105 C, 1.3 V the delays are
  0.13 to 0.35 ns.
- Charge drawn from VIN per on-and-off cycle of one bit (scratch transient, tt, 1.2 V, schematic, with
  the wire loads). A limit cycle's driver current is f_clk times the sum over bits of the charge for
  each bit turned off:

| bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| charge per cycle (fC) | 32 | 56 | 104 | 237 | 449 | 763 | 1378 | 2623 |

  Code patterns at 10 MHz, one step each period (tt, 1.2 V): 5,6,7,4 gives 0.30 uA; 5,6 gives 0.43 uA;
  3,4,5,2 gives 0.55 uA; 6,7,8,5 gives 1.14 uA. The last one is over the 1 uA budget: see "Not met" below.

## Estimated wire loads (spice/array_core.spice)

The floor plan assumed is 18 x 18 unit cells of about 3.0 x 2.0 um (about 54 x 36 um), with the drivers
in a column beside it, and metal at about 0.1 fF/um.

| wire | estimate |
|---|---|
| G7..G4 | 90 fF each: a line through every row |
| G3, G2, G1, G0 | 50, 28, 16, 10 fF |
| VOUT, VDD | 200 fF each |
| D7..D0 | 5 fF each |

All are plain capacitors to VSS. Extraction replaces them once the block is drawn. The series
resistance of the VIN and VOUT feeds is not modelled yet. Its effect on DNL is the drawn block's
systematic part: common-centroid placement and symmetric feeds.

## Bench `array` (benches/array.sp)

- VIN = {vdd} through 1 ohm, and VOUT is held at 0.9 V by a source. Each D is driven from 0 or {vdd}
  through 4 kohm, about a sg13g2_buf_1 output.
- A DC sweep of the code 0..255, split into bits by behavioural sources in the bench.
- At codes 1, 16, 128 and 255, VOUT is swept from 0.6 to 1.1 V in 5 mV steps (DR-5, extended to 1.1 V
  so that VIN - VOUT = 0.2 V lies in the sweep at every corner).
- benches/array_meas.py prints the figures and writes array_iv.csv (code, vin_v, vout_v, vds_v, i_a),
  the I(code, VIN - VOUT) table for the model.
- LSB is the end-point LSB. dnl127_lsb is signed. gout_us is -dI/dVOUT at code 255 over 0.88 to 0.92 V.
  i_unit_ua is I(255)/255 at VIN - VOUT = 0.2 V.
- A single run takes 10 s on one thread (slow_cold, mismatch sample, measured alone). A corner with its
  21 runs took 71 to 105 s wall on 8 cores.

## Figures (schematic; `signoff sim signoff/elbow_rail.toml array --corner C`)

Each `--corner` run holds the full_scale row at VIN 1.1 V (nominal models) and the dnl row at VIN 1.2 V
with 20 fixed-seed mismatch samples.

| corner, VIN | ifs_ma | lsb_ua | i_unit_ua | ileak_ua | gout_us | inl_lsb | dnl_lsb |
|---|---|---|---|---|---|---|---|
| slow_cold, 1.1 V | **2.021** (row >= 1.3) | 7.92 | 7.92 | 2.8e-6 | 7987 | 0.71 | 0.011 (no mismatch) |
| tt, 1.1 V | 1.753 | 6.88 | 6.88 | 3.6e-4 | 7241 | 0.61 | 0.010 |
| fast_hot, 1.1 V | 1.596 | 6.26 | 6.26 | 0.060 | 6801 | 0.54 | 0.008 |
| fast_hot, 1.3 V (`--at vdd=1.3 --samples 0`) | 3.358 | 13.17 | 7.42 | **0.061** (<= 5) | 6192 | 0.59 | 0.009 |
| slow_cold, 1.2 V, 20 seeds | 3.171..3.173 | 12.43..12.44 | 9.08..9.09 | 3.9e-6 | 7450 | 0.77..0.88 | **0.036..0.214** (row <= 0.5) |
| tt, 1.2 V, 20 seeds | 2.728..2.730 | 10.70 | 7.70 | 3.6e-4 | 6883 | 0.66..0.75 | **0.032..0.207** |
| fast_hot, 1.2 V, 20 seeds | 2.458..2.460 | 9.64 | 6.87 | 0.061 | 6490 | 0.58..0.67 | **0.028..0.201** |

dnl127_lsb, the 127-to-128 step, for each seed 1..20 at VIN 1.2 V:

- tt: -0.064 -0.117 -0.037 -0.061 -0.032 +0.207 -0.032 -0.018 +0.025 +0.056 -0.100 -0.123 -0.099
  -0.030 -0.034 -0.046 -0.009 +0.027 +0.064 +0.025. Mean -0.020, sd 0.076.
- slow_cold: -0.076 -0.129 -0.033 -0.050 -0.037 +0.214 -0.042 -0.030 +0.018 +0.059 -0.104 -0.126 -0.102
  -0.013 -0.041 -0.048 -0.007 +0.016 +0.062 +0.013. Mean -0.023, sd 0.078, 3 sd 0.23.
- fast_hot: -0.054 -0.107 -0.040 -0.071 -0.028 +0.201 -0.023 -0.008 +0.031 +0.053 -0.096 -0.120 -0.097
  -0.046 -0.028 -0.044 -0.011 +0.036 +0.066 +0.037. Mean -0.017, sd 0.075.

The worst |DNL| at each corner is seed 6, at the 127-to-128 step. Other seeds peak at the 63/64,
191/192 and 15/16 carries.

The crossings were run once from the bench's own deck outside signoff (scratch, schematic):

| crossing | ifs_ma | lsb_ua |
|---|---|---|
| ss, 105 C, 1.1 V | 1.381 | 5.41 |
| ff, -40 C, 1.3 V | 4.692 | 18.4 (the largest LSB: ripple) |

**INL** of 0.5 to 0.9 LSB comes wholly from the bench's 1 ohm VIN feed: 2 to 3 mV of drop at full scale
lowers both VGS and VDS. With 1 mohm instead, the tt 1.1 V run gives an INL of 0.0006 LSB (scratch).
The model should take I(code) from array_iv.csv, or include the feed resistance, rather than assume a
straight line.

## Not met, or not done

- Driver energy: a limit cycle across the 7/8 carry every period draws 1.14 uA, against a budget of
  1 uA (see docs/failures/array_driver_energy.md). Lower patterns draw 0.3 to 0.55 uA. The loop
  model's record decides whether this is reached.
- Not drawn. The DNL and full-scale rows are judged on extracted layout, so these figures are the
  schematic's. The wire loads are estimates, and feed resistance is not modelled.
- No PNG plots yet.
- The unit departs from the plan (W/L 0.56 at WL 1.8 um2, instead of W/L 1.2 at WL 3 to 5.4 um2);
  the reasons are given above.
