# array_core: binary-weighted PMOS switch array with its gate drivers

The block that delivers elbow-rail's output current: the 8-bit control word turns on 2^i PMOS units per
bit i, from VIN into VOUT. It is drawn (layout/array_core.tcl, common-centroid) and signed off alone
on its extracted layout (signoff/array_core.toml, run **L1** below: SIGNOFF PASS). Each figure below
says whether it comes from the **schematic** or the **extracted** layout, and which run made it.

## Ports and files

`.subckt array_core D7 D6 D5 D4 D3 D2 D1 D0 VOUT VDD VSS`. D is MSB first, VDD is VIN, and D high turns on 2^i units.

| file | what |
|---|---|
| spice/array_core.spice | the level above the leaves (the first cut's estimated wire loads are gone: the drawn wires are extracted) |
| layout/array_core.tcl | the layout: Magic Tcl, the kit's device generator; `make layout` writes build/layout/array_core.gds |
| layout/strap_ir.py | the IR-drop part of the DNL from the drawn straps (R-13, below) |
| layout/render_png.py | doc/plots/array_core_layout.png from the GDS (`klayout -zz -r layout/render_png.py`) |
| signoff/array_core.toml | the block's own sign-off: DRC, LVS, extraction, the locked dnl row, the layout fault |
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
  (doc/failures/array_driver_energy.md). A first cut at WL 2.2 (W 1.1, L 2.0) gave 0.42 to 0.46 %.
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

## Layout (layout/array_core.tcl)

![array_core layout](../plots/array_core_layout.png)

Drawn area 95.4 x 77.8 um, **7422 um2** (signoff figure array_core.area_um2, run L1): the array with
its trunks and rings about 66 x 56 um, the drivers and their gate channel (29 um) on its left.

- **Devices** from the kit's Magic generator (sg13g2::sg13_lv_pmos / sg13_lv_nmos, full_metal), placed
  as cells. Units W 1.0 L 1.8, one finger, every one in the same orientation (drain left, source
  right, gate contact on top), on a 3.2 um (x) by 2.6 um (y) pitch.
- **Grid**: 16 x 16 inside a ring of 68 dummies (18 x 18 cells). Columns by bit, symmetric about the
  centre line between grid columns 7 and 8: the column pairs 1.5, 3.5, 5.5 and 7.5 columns from the
  centre are bit 7, 2.5 and 6.5 bit 6, 4.5 bit 5. Bits 7, 6 and 5 thus have 8, 4 and 2 units in every
  row. The two centre columns hold the small bits, symmetric in y about the grid's centre: bit 4 in rows
  0-3 and 12-15, bit 3 in rows 4-5 and 10-11, bit 2 in rows 6 and 9; bit 1 in column 7 at rows 7 and 8
  (its centroid half a column off the centre line), bit 0 at column 8 row 7 and the spare (a dummy)
  at column 8 row 8. Every bit's centroid is the grid's centre except bit 1 (half a column off) and
  bit 0 (one unit cannot be).
- **Dummies** (ring and spare): gate and drain tied to the source on Metal1, so all four terminals
  are VIN, as in the schematic.
- **Wiring**: each row has an n-well tie strip (Metal1 over an n+ tie, carrying VIN; the source of
  every unit joins it), a VOUT strap on Metal4 (1.725 um wide) and a VIN strap on Metal5 (2.35 um wide,
  0.25 um from the next row's: the kit's Mn.e asks 0.24 um beside a line wider than 0.39 um over a run
  of more than 1 um) over the whole row. Drains reach the VOUT strap through Via2-Via3, sources the VIN
  strap through Via2-Via4. The straps end on trunks at both sides (VOUT Metal4, VIN Metal5, 1.5 um
  wide), which a bar below and a bar above the grid join into rings. Gate lines are Metal3, one per bit
  and column (four in each centre column), from the line's lowest unit up to a Metal2 gate bus above
  the grid, one track per bit, which runs left to a Metal4 channel line per bit down to its driver.
- **Drivers** (gate_drv): one row per bit, bit 7 at the top; each stage a PMOS over an NMOS with the
  schematic's total widths and finger counts (MP7_3 60 um in 15 fingers, and so on), VDD rail over an
  n-well tie, VSS rail over a substrate tie, VSS spine on Metal2 at the left, VDD fed on Metal5 to
  the VIN trunk.
- **Ports** labelled in the top cell: D7..D0 on Metal3 at the drivers' inputs, VOUT on the left Metal4
  trunk, VDD on the left Metal5 trunk, VSS on the Metal2 spine.

Checks (run L1): KLayout DRC of the kit, no violation; LVS, 360 devices and 11 ports match; the fault
below caught. The kit's deck as installed does not flag Mn.e at a gap inside one merged shape, such as
those between the VIN straps, which the trunks join (it reports none for a 0.21 um gap between two
straps joined by a trunk). Those gaps are held to the rule by the drawing. A scratch KLayout script
that applies the kit's M1.e, M1.f, Mn.e and Mn.f to the merged Metal1 to Metal5, gaps inside a shape
included, finds no violation in the layout as drawn now (24 Dec 2026; not part of CI). Failures met
while drawing: doc/failures/array_layout_first_draw.md.

## Wiring: the first cut's estimates against extraction

Capacitance only (the project's rule). Total wiring **920.3 fF** (signoff figure array_core.wiring_fF,
run L1). Per net, each extracted capacitor counted on both its nets (from the extracted netlist of L1,
build/signoff/array_core/netlists/array_core.spice):

| net | estimate (first cut, to VSS) | extracted (to every other net) | of which |
|---|---|---|---|
| G7 | 90 fF | 217 fF | 136 to VDD (under the Metal5 straps), 38 to VOUT |
| G6 | 90 | 125 | 68 to VDD |
| G5 | 90 | 75 | 35 to VDD |
| G4 | 90 | 69 | 26 to G3 |
| G3 | 50 | 66 | 26 to G4, 24 to G2 |
| G2 | 28 | 57 | 24 to G3, 18 to G1 |
| G1 | 16 | 39 | 18 to G2, 13 to G0 |
| G0 | 10 | 31 | 13 to G1 |
| VOUT | 200 | 417 | 325 to VDD (the Metal4 straps under the Metal5 straps) |
| VDD | 200 | 626 | |
| D7..D0 | 5 each | 0.8 each | |

The gate lines of the small bits carry 2 to 3 times their estimate: they share the two centre
columns at minimum Metal3 spacing, and each runs over the gate bus and the channel to the drivers.
The extra charge per cycle (about 20 to 30 fF x 1.2 V on each of G0 to G2, 25 to 35 fC) adds to the
driver energy of the limit cycle (doc/failures/array_driver_energy.md): the whole-IP iq row shows it.
VOUT's 325 fF to VDD is a capacitance across the array, harmless next to the 1 nF load.

## Strap resistance and the IR part of the DNL (Design review, R-13)

Extraction is capacitance only, so the straps were sized by calculation. The kit's sheet
resistances (its Magic extraction rules, ihp-sg13g2-extract.tech): Metal4 and Metal5 0.088 ohm/sq
typical, 0.103 at the high corner; Via2 to Via4 9 ohm a cut. Drawn (layout/array_core.tcl):

- VIN strap, Metal5, 2.35 um wide, 64.9 um between the trunk centres: 27.6 squares, **2.43 ohm**
  end to end (2.84 at the high corner).
- VOUT strap, Metal4, 1.725 um wide, 60.9 um between the trunk centres: 35.3 squares, **3.11 ohm**
  (3.64).
- Per column pitch (3.2 um): VIN 0.120 ohm, VOUT 0.163 ohm. Trunks 1.5 um wide, 0.153 ohm per row
  pitch; bars 1.3 (VOUT) and 1.5 um (VIN) high.
- A row with all 16 units on draws 173 uA; fed from both ends, the drop at its middle is about
  I R / 8 = 53 uV on VIN and 67 uV on VOUT.
- Each unit's own via stack (two or three cuts, 18 to 27 ohm) is the same for every unit: a gain,
  not a DNL.

A unit's current moves by gs = 39.9 uS per volt on its source and gd = -27.3 uS per volt on its drain
(single-unit ngspice operating point on the kit's tt models, 27 C, VIN 1.2 V, VOUT 0.9 V, gate at 0: I0
10.81 uA; schematic, scratch). layout/strap_ir.py solves the drawn network (every row's two straps, a
node at each column, both trunks, both bars, fed at the VDD and VOUT labels on the left trunks, which
is worse than a feed from both sides) for every code, with each unit's current linearised as above, and
gives (`python3 layout/strap_ir.py`, with the 2.35 um VIN straps; a calculation, not a simulation):

| sheet resistance | full scale lost to the straps | 127 -> 128 | worst step |
|---|---|---|---|
| typical, 0.088 ohm/sq | 0.55 % | +0.0040 LSB | 0.0066 LSB (253 -> 254) |
| high corner, 0.103 ohm/sq | 0.65 % | +0.0047 LSB | 0.0077 LSB (253 -> 254) |

The IR-drop part of the DNL is thus at most 0.008 LSB, within the 0.05 LSB budget (Architecture,
Budgets) by six times; it grows in proportion to the wiring's resistance, so the budget would be reached
with straps and trunks about six times as resistive. Next to it, the extracted DNL (random, 60 samples) reaches 0.177 LSB (below).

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
- A mismatch sample skips the VOUT sweeps (Design review, R-12): they feed the model's nominal fit
  only. signoff gives a deck no environment; the deck counts the kit's `*_mismatch` model sections in
  the header that signoff writes into its run.sp (present exactly in a sample; `.option seed` is there
  in every run). array_meas.py knows a sample by SIGNOFF_SEED (set for a sample, empty at nominal
  models): there it needs only the code sweep and prints the code sweep's figures (ifs_ma, ileak_ua,
  lsb_ua, dnl_lsb, dnl_code, inl_lsb, dnl127_lsb); at nominal models every sweep file must be there, and
  gout_us and i_unit_ua are printed too.
- Run times, one thread, each alone (slow_cold, scratch copies of the run folders of L1 and of
  `signoff sim signoff/elbow_rail.toml array --corner slow_cold --schematic --samples 2`):
  extracted sample 11.6 s, schematic sample 10.1 s, schematic nominal run with its sweeps 13.9 s.
  The extracted netlist holds 413 transistors (the drivers' fingers apart; 69 of them dummies) and
  128 capacitors; the schematic's 360 transistors and no capacitor.

## Figures on the extracted layout

Run **L1**: `signoff run signoff/array_core.toml -j 2` at commit d8c530b (SIGNOFF PASS; 7.0 min wall on
2 cores, 13.5 core-minutes, of which the 60 DNL runs about 13); repeated as run **L2** at commit 4fa4566
(SIGNOFF PASS; dnl again 0.030 to 0.177 LSB, every 127-to-128 step the same to three decimals;
6.5 min wall, 12.7 core-minutes). The dnl row, VIN 1.2 V, 20
fixed-seed samples at each corner, **extracted**:

| corner | dnl_lsb (row <= 0.5) | ifs_ma | lsb_ua | inl_lsb | dnl127_lsb mean, sd |
|---|---|---|---|---|---|
| tt | **0.034..0.169** | 2.728..2.731 | 10.70..10.71 | 0.65..0.73 | -0.005, 0.089 |
| slow_cold | **0.037..0.177** | 3.170..3.174 | 12.43..12.45 | 0.77..0.86 | -0.005, 0.089 |
| fast_hot | **0.030..0.162** | 2.458..2.461 | 9.64..9.65 | 0.57..0.65 | -0.004, 0.090 |

The whole-IP configuration on the extracted array_core (signoff/elbow_rail.toml with its layout key,
at commit 53bb90c; `signoff sim signoff/elbow_rail.toml array --corner C -j 2 --out ...`, **extracted**):

| corner | full_scale, VIN 1.1 V (row >= 1.3 mA) | lsb_ua, 1.1 V | dnl, VIN 1.2 V, 20 seeds (row <= 0.5) |
|---|---|---|---|
| slow_cold | **2.021** mA | 7.92 | **0.037..0.177** |
| tt | 1.753 mA | 6.88 | 0.034..0.169 |
| fast_hot | 1.596 mA | 6.26 | 0.030..0.162 |

One corner there (21 runs: full_scale at nominal models, 20 dnl samples) took 2.2 min wall and 4.3
core-minutes (fast_hot, `-j 2`).

Since commit 14d93e2 the whole-IP configuration gives array_core as Magic's extraction less the 69
dummies whose four terminals are one net (layout/pex_drop_shorted.py, `make pex`; signoff/elbow_rail.toml
names it as the cell's extracted netlist): such a device carries nothing, and the whole-IP runs are
about 13 % faster without it (doc/failures/ip_run_time.md). Run S5 (the sign-off runs of a
fresh-clone CI at commit 3e87603), **extracted**: signoff/array_core.toml on Magic's extraction as
written, dnl 0.034..0.169 / 0.037..0.177 / 0.030..0.162 LSB (tt / slow_cold / fast_hot, the figures
of L2); signoff/elbow_rail.toml on the netlist less the dummies, full_scale 2.021 mA at slow_cold
and dnl 0.032..0.177 / 0.037..0.186 / 0.031..0.170 LSB: the same seeds draw other mismatch per unit
once 69 devices are gone from the list. Schematic against extracted: full scale at slow_cold 1.1 V 2.021 mA on both; the worst DNL over 60
samples 0.214 (schematic) and 0.177 LSB (extracted). The extracted netlist lists the devices in
another order, so seed k draws other mismatch per unit there than in the schematic; the
spread of the 127-to-128 step, sd 0.075 to 0.078 (schematic) and 0.089 to 0.090 LSB (extracted), lies
within the scatter of a 20-sample sd (about 15 %) of the expected sqrt(255) x 0.50 % = 0.080 LSB.
Without mismatch (nominal models) the extracted 127-to-128 step is -3e-5 LSB at slow_cold 1.1 V and
-5e-6 LSB at tt 1.2 V: capacitance-only extraction adds no DC error, and the strap resistance it
cannot see is the calculation above.

## Figures (schematic; `signoff sim signoff/elbow_rail.toml array --corner C`, before the layout)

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
  1 uA (see doc/failures/array_driver_energy.md). Lower patterns draw 0.3 to 0.55 uA. The loop
  model's record decides whether this is reached.
- The extraction is capacitance only: the strap resistance enters by calculation (above), not in the
  extracted runs.
- Of the whole-IP benches only enable ran on the extracted array_core (`signoff sim
  signoff/elbow_rail.toml enable --corner tt -j 1`, work tree at commit b0f0236): disabled_code 0 and
  disabled_clkd 20, met; 430 s on one thread against 382 s with `--schematic` beside it (12 % longer).
  startup, loadreg, step and iq have not run on it, so the larger small-bit gate loads are not yet
  seen in iq.
- A centroid slip that keeps every count (two bits' columns exchanged) passes LVS and the extracted
  DNL alike; the column table in layout/array_core.tcl is where it would be made.
- The unit departs from the plan (W/L 0.56 at WL 1.8 um2, instead of W/L 1.2 at WL 3 to 5.4 um2);
  the reasons are given above.
