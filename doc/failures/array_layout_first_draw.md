# array_core layout: what the first draws got wrong

The first runs of layout/array_core.tcl, checked by hand with the kit's KLayout DRC deck
(`run_drc.py --no_density` on build/layout/array_core.gds) and by `signoff extract
signoff/array_core.toml array_core` (Magic extraction and netgen against the schematic). All were
mended in the script before its first commit (53bb90c); the rules named are the kit deck's.

| seen | cause | fix |
|---|---|---|
| LVS: driver widths short (MP7_2 6 um for 7, MP6_2 4 for 5, MP6_3 24 for 30, MN6_3 16 for 20, MN3_3 2 for 3) | the finger width was `expr {$W/$n}` with whole numbers: Tcl divides integers to an integer (7/2 = 3) | `double($W)/$n` |
| M2.b, 8 places, in the kit generator's one-finger cells | `conn_gates 1` on a one-finger device draws a Metal2 notch next to the drain and source pads | `conn_gates` only for two or more fingers |
| M2.d (Metal2 area), 33 places | a one-finger device of W 0.84 or 0.55 um gets source, drain and gate pads under 0.144 um2 | each strip's pad lengthened towards its rail; the two one-finger gate pads of a stage joined by one Metal2 bar |
| M2.b, 4 places, in the one-finger NMOS (W 0.55 um) | the generator puts that device's gate pad 0.12 um, corner to corner, from its strip pads | that gate gets no Via1/Metal2 (`viagate 0`); it is reached through the PMOS gate on Metal1 |
| M3.c1 at the top of every gate line (22) | the line ended flush with its Via2 onto the gate bus | the line runs 0.05 um past the via |
| the GDS top cell was named after its path (/tmp/.../array_core) | `save $out/array_core.mag` before `gds write` renames the cell to the path | no `save`: the script writes the GDS only |

A designer's slip that these checks do not see: exchanging the columns of two bits keeps every
count, so LVS passes, and the extraction (capacitance only, no gradients in the models) gives the
same DNL. The column table in the script is the one place where the centroid is set; its comment
gives each pair's distance from the centre, and the planted fault (tests/faults/layout_bit6_column_as_bit7.patch)
covers the slip that changes a count.

## Found after the first commit

| seen | cause | fix |
|---|---|---|
| Mn.e on Metal5, 17 places, one between each two rows' VIN straps (0.21 um apart over the whole 66.4 um row, beside 2.39 um wide straps), reported against the kit's rules from outside this project's checks | the straps were spaced to Mn.b (0.21 um), not to Mn.e (0.24 um beside a line wider than 0.39 um over more than 1 um); the trunks join the straps into one shape, and the kit's deck as installed does not flag Mn.e at a gap inside one shape, so signoff's drc passed | the straps drawn 2.35 um wide, 0.25 um apart; a scratch KLayout script that applies M1.e, M1.f, Mn.e and Mn.f to merged metal (gaps inside a shape included) found the 17 before the fix and none after it |
