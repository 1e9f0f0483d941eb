# The controller's OpenROAD flow took 19 to 35 minutes, most of it in the router

**Seen.** In the last CI the flow bench (`bash flow/run.sh`, NUM_CORES=1) took about 35 minutes:
global routing with pin access about 6, detailed routing about 27. Run again by hand on the committed
config (run t0 below: NUM_CORES=1, its own work folder, the machine shared) it took
18.7 minutes: global routing 2.7 (2.6 of them pin access), detailed routing 14.9 (pin access 2.75
again, then passes of 3.5, 3.0, 3.2 and 2.4 minutes), everything else 1.1. The figures held
(route_violations 0, slack_slow_ns 0.288, slack_fast_ns 0.122, logic_power_uw 102). The router's
count went 1637, 1254, 978, 91, 0 over its five passes. After the first pass: Metal2 885 spacing,
579 shorts, 76 rechecks; Metal3 18 spacing, 28 shorts, 12 rechecks; Metal1 35 spacing; Metal4 2
shorts; Via2 1 short. The router's report after its second pass on t0's global route (a separate
run with -droute_end_iter 1): the shorts are two signal nets on one Metal2 track, mostly 0.2 x 0.2 um
(the size of a via landing), the five looked at inside or beside small gates' pins (nor2,
nor3, nand2, nand3, a21oi, a221oi), and the violations are spread evenly over the whole core (no
hot spot). A profile of the router (perf, 25 s of run tA's first pass): 70 % of its time in the
maze search.

**Cause.** Two, on top of each other.
1. The kit's `make_tracks.tcl` swaps the tech LEF's pitches: Metal2/4 (vertical) get tracks at
   0.42 um and Metal1/3/5 (horizontal) at 0.48 um, where the LEF has 0.48 um for the vertical layers
   (the 0.48 um site) and 0.42 um for the horizontal ones (nine to the 3.78 um row); the cells' Metal1
   pins lie on the LEF's grid. With the kit's tracks each cell sits at one of 7 x 8 = 56 offsets to
   the tracks: 743 distinct pin-access patterns for 1,435 cells (62 with the LEF's pitches), each
   costing about 0.2 s, twice (global and detailed routing), and pins off the tracks.
2. The kit's `fastroute.tcl` cuts every layer's global-routing capacity by 5 %. Metal2 carries every
   pin's Via1 and its landing (AREA 0.144 um2: 0.72 um of a 0.2 um wire), which the global router
   does not see: it put 28.4 of 56.7 mm of wire on Metal2 and 25.3 on Metal3, and left Metal4 and
   Metal5 at under 1 % of their capacity. The detailed router then met wires and pin vias on the same
   Metal2 tracks everywhere, and its first three passes spent their time in rip-up and re-route
   around them. Cells at 41 % density packed side by side (PLACE_DENSITY 0.5) added neighbours' pins
   on adjacent tracks.

**Trials.** One flow run each, `bash flow/run.sh` with NUM_CORES=1 (OMP_NUM_THREADS=1), two at once
on the shared 8-core machine (three for about two minutes while tB was stopped, and for tE's last
half minute after its routing), the RTL and constraint.sdc untouched. Tracks: the LEF's pitches from
0 (the core snaps to 20.16, 22.68, on both grids). Padding: CELL_PAD_IN_SITES_GLOBAL_PLACEMENT /
_DETAIL_PLACEMENT. GRT: per-layer global-routing adjustment (the kit's is 0.05 on Metal2 to 5). Flow
minutes are run.sh's wall time; violations are the router's count after each pass.

| run | setting (on top of the committed config) | flow min | global / detailed routing min | violations by pass | slack slow / fast ns | power uW |
| --- | --- | --- | --- | --- | --- | --- |
| t0 | none (the committed config) | 18.7 | 2.7 / 14.9 | 1637, 1254, 978, 91, 0 | 0.288 / 0.122 | 102 |
| tA | tracks | 11.9 | 0.5 / 10.4 | 1034, 790, 749, 15, 0 | 0.289 / 0.122 | 102 |
| tB | padding 2 / 1 (kit's tracks) | stopped after pass 2 | 2.3 / - | 1429 (2.3 min), 842 (2.1 min) | - | - |
| tC | tracks, padding 2 / 1 | 6.8 | 0.2 / 5.7 | 865, 441, 494, 9, 0 | 0.274 / 0.116 | 104 |
| tD | tracks, padding 2 / 1, die 280 x 280 um (core 240 x 240) | 6.0 | 0.2 / 4.8 | 773, 304, 264, 0 | 0.289 / 0.122 | 107 |
| tE | tracks, padding 2 / 1, GRT Metal2 0.6, Metal3 0.2 | 3.6 | 0.2 / 2.3 | 352, 80, 59, 0 | 0.274 / 0.115 | 103 |
| tF | tracks, padding 4 / 2 | failed: global placement at 101 % utilisation | - | - | - | - |
| tG | tracks, GRT Metal2 0.6, Metal3 0.2 (no padding) | 5.2 | 0.6 / 3.5 | 424, 126, 131, 24, 0 | 0.287 / 0.122 | 101 |
| tH | tracks, padding 2 / 1, GRT Metal2 0.8, Metal3 0.3 | 3.0 | 0.3 / 1.6 | 250, 50, 35, 0 | 0.273 / 0.115 | 103 |
| tI | tracks, padding 2 / 1, GRT Metal2 0.9, Metal3 0.5 | 2.4 | 0.2 / 1.3 | 286, 42, 30, 5, 0 | 0.271 / 0.114 | 103 |
| tJ | tracks, padding 2 / 1, one adjustment 0.5 on all layers (no fastroute.tcl) | 3.9 | 0.2 / 2.6 | 430, 128, 153, 11, 0 | 0.272 / 0.115 | 103 |
| tK | tracks, padding 2 / 1, GRT Metal2 0.95, Metal3 0.6 | 3.2 | 0.4 / 1.7 | 230, 42, 36, 0 | 0.272 / 0.115 | 102 |
| final | tI's settings as committed (flow/config.mk) | 3.0 | 0.3 / 1.6 | 286, 42, 30, 5, 0 | 0.271 / 0.114 | 103 |

tA, tC, tE and tF wrote CORE_AREA as 20.16 20.16 220.32 220.08 (the same rows, one site column
wider); tD as in its row; the others kept CORE_AREA as committed. tB was stopped to keep to two runs
at once; its first two passes show that padding alone shortens the passes by a third but leaves the
pin access of the kit's tracks (2.3 minutes, twice). tI and final are the same settings and gave the
same counts and figures; final ran while the machine carried about 9.6 runnable jobs on 8 cores,
hence 3.0 against 2.4 minutes. tK (more capacity cut) was no faster than tI. The larger die (tD) was
not kept: it costs area and power and gains less than the routing settings.

**Fix.** In flow/config.mk, three settings, the floorplan and the design unchanged: routing tracks
on the tech LEF's pitches (MAKE_TRACKS), two and one sites of cell padding in global and detailed
placement, and global-routing capacity cut by 90 % on Metal2 and 50 % on Metal3 (5 % on Metal4 and
5, as the kit's). The two Tcl files that ORFS sources for the tracks and the global-routing layers
are the project's flow/make_tracks.tcl and flow/fastroute.tcl, named in flow/config.mk (in run
"final" the same text was written by config.mk into the work folder). Run FV, the two files as
committed (`NUM_CORES=1 OMP_NUM_THREADS=1 bash flow/run.sh` in a clone of this commit, 22 Dec 2026
16:45 UTC, the machine shared with nine simulations): 2.98 minutes, route_violations 0,
slack_slow_ns 0.2715, slack_fast_ns 0.1142, logic_power_uw 103, the same as run final. The run
"final" took 3.0 minutes at NUM_CORES=1 (detailed routing 1.6, its first pass 33 s with 286
violations, zero after the fifth pass), with route_violations 0, slack_slow_ns 0.271, slack_fast_ns
0.114 and logic_power_uw 103. The slacks fell by 0.016 and 0.008 ns (longer wires on the upper
layers, more vias); the fast corner's figure is its hold slack (its setup slack is 0.95 ns in run
final).
