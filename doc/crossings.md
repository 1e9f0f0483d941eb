# Crossings of the corners

The specification's three corners pair slow with cold and low VIN, fast with hot and high VIN. The
crossings here pull those apart, and set passives against transistors: each block's shortest bench
(comp, array) and the whole-IP start-up bench, once at each crossing, and the whole-IP step bench at
every crossing of VIN and temperature with each process (last section). They are not sign-off rows
and not part of CI (the configurations, `benches/crossings.toml` and `benches/records.toml`, live
outside signoff/).

**Runs.** XR2: `bash benches/crossings.sh build/crossings 3` (three runs at a time, one ngspice
thread each, 22 Dec 2026, 16:01 to 16:23 UTC) in a scratch clone holding the sources of commit efec715: sa_comp from its
**schematic**, array_core **extracted** by Magic from its drawn layout (as in the sign-off run), the
controller of that commit (the bracket search) through d_cosim, CLK with breakpoints inside its
edges (run R3-A of doc/failures/ip_timestep_newton.md), options `method=trap reltol=1e-3
rshunt=1e12` as in the sign-off configuration. Its start-up at fs stopped (below); that one deck
comes again from run R3-E (`signoff sim benches/crossings.toml startup --corner fs`, commit
fb04311 with the CLK breakpoints through the decision window, array_core less its shorted
dummies). Nominal models (no mismatch). Limits quoted are the specification's rows and the
project's own rows; where a row is asked at another VIN or corner, the figure is shown for what it
says, not as a pass. XR1, the first run (commit 2b7b6b7, before the bracket search, both blocks
schematic, 22 Dec 2026 02:36 to 03:01 UTC), gave the comparator and array figures below to the
digits shown (array leakage at ff_passives_wcs 0.0019 uA against XR2's 0.0018); its start-up
figures are in the last section.

| corner | process | temp | VIN | res, cap |
|---|---|---|---|---|
| ss_hot_low | ss | 105 C | 1.1 V | typical |
| ff_cold_high | ff | -40 C | 1.3 V | typical |
| ff_hot_low | ff | 105 C | 1.1 V | typical |
| sf | sf | 27 C | 1.2 V | typical |
| fs | fs | 27 C | 1.2 V | typical |
| ff_passives_wcs | ff | 27 C | 1.2 V | wcs, wcs |
| ss_passives_bcs | ss | 27 C | 1.2 V | bcs, bcs |

## Comparator (comp bench, `benches/comp.sp`)

| corner | offset_mv (10 k) | kick_shift_mv (<= 2) | tdec_ns (1 mV) | clkd_margin_ns (>= 1) | update_window_ns (>= 4) | clku_ns (<= 16) | iq_ua |
|---|---|---|---|---|---|---|---|
| ss_hot_low | -0.62 | 0.45 | 2.71 | 3.98 | 10.82 | **17.51** | 1.19 |
| ff_cold_high | -0.66 | 0.75 | 0.99 | 1.44 | **3.92** | 6.35 | 1.58 |
| ff_hot_low | -0.64 | 0.75 | 1.75 | 2.26 | 6.37 | 10.38 | 1.52 |
| sf | -0.65 | 0.75 | 1.61 | 2.39 | 6.51 | 10.51 | 1.35 |
| fs | -0.65 | 0.75 | 1.56 | 2.33 | 6.26 | 10.15 | 1.35 |
| ff_passives_wcs | -0.66 | 0.75 | 1.32 | 1.87 | 5.14 | 8.33 | 1.50 |
| ss_passives_bcs | -0.34 | 0.45 | 1.95 | 2.98 | 7.96 | 12.90 | 1.25 |

Two of the project's own rows miss (bold): **update_window** at ff, -40 C, 1.3 V (3.92 ns against
at least 4) and **update_by** at ss, 105 C, 1.1 V (CLKU 17.51 ns against at most 16). Both come from
the delay chain's long-PMOS stages, whose delay spreads 2.8x between those two crossings; no sizing
of the two stages meets both (doc/blocks/sa_comp.md, "Not done or not met"). Not mended here: it
needs a delay element that spreads less, a change of the cell larger than this round allowed. The
offsets differ by the 0.6 mV ramp grid (0.3 mV steps of the two grids), not by the corner.

## Array (array bench, `benches/array.sp`)

| corner | ifs_ma | lsb_ua | dnl_lsb | inl_lsb | ileak_ua |
|---|---|---|---|---|---|
| ss_hot_low (VIN 1.1 V) | 1.381 | 5.41 | 0.008 | 0.48 | 0.0058 |
| ff_cold_high | 4.693 | 18.40 | 0.013 | 0.82 | 0.0001 |
| ff_hot_low (VIN 1.1 V) | 1.596 | 6.26 | 0.008 | 0.54 | 0.0597 |
| sf | 2.811 | 11.02 | 0.010 | 0.66 | 0.0008 |
| fs | 2.663 | 10.44 | 0.010 | 0.64 | 0.0002 |
| ff_passives_wcs | 2.885 | 11.31 | 0.010 | 0.67 | 0.0019 |
| ss_passives_bcs | 2.588 | 10.15 | 0.010 | 0.63 | 0.0001 |

full_scale (at least 1.3 mA at VIN 1.1 V and VOUT 0.9 V) holds at both 1.1 V crossings: 1.381 mA at
ss, 105 C (6 % margin; the specification's slow_cold gives 2.02 mA, so hot is the array's weakest
point at low VIN) and 1.596 mA at ff, 105 C. DNL without mismatch is at most 0.013 LSB (the dnl row,
0.5 LSB, is judged with 20 seeds at 1.2 V). The LSB at ff, -40 C, 1.3 V is 18.4 uA, 1.7x the
typical one: the step the loop sees is largest there (below).

## Whole IP (startup bench, `benches/startup.sp`, 0.5 mA)

**Run XR4** (23 Dec 2026, 23:59 to 00:15 UTC on 24 Dec): `signoff sim -j 3 benches/crossings.toml startup
--out build/crossings_startup` on the controller of rule set W12 (commit 7290659), the seven
crossings above, the three crossings of temperature that the loop model's corner table also takes
(ss_hot: ss, 105 C, VIN 1.1 V, wcs passives; tt_cold and tt_hot: typical at -40 and 105 C, VIN
1.2 V) and tt; sa_comp schematic, array_core extracted.

| corner | startup_us (<= 10) | vout_err_mv (<= 20) | ripple_mv (<= 10) | ss_searches (0) | overshoot_mv | code_mean |
|---|---|---|---|---|---|---|
| ss_hot_low | 3.47 | 0.25 | 1.67 | 0 | 3.1 | 92 |
| ff_cold_high | 3.51 | 0.81 | 7.07 | 0 | 27.6 | 26.9 |
| ff_hot_low | 3.39 | 0.68 | 2.26 | 0 | 7.9 | 79.7 |
| sf | 2.99 | 0.18 | 3.39 | 0 | 2.3 | 45 |
| fs | 2.55 | 0.44 | 5.20 | 0 | 16.1 | 47.7 |
| ff_passives_wcs | 2.65 | 1.00 | 4.24 | 0 | 14.9 | 44 |
| ss_passives_bcs | 2.76 | 0.95 | 3.15 | 0 | 28.3 | 49 |
| ss_hot | 3.47 | 0.50 | 1.90 | 0 | 3.1 | 92.1 |
| tt_cold | 2.57 | 0.58 | 6.56 | 0 | 22.2 | 38.5 |
| tt_hot | 2.83 | 0.41 | 2.83 | 0 | 22.0 | 55 |
| tt (for reference) | 3.47 | 0.59 | 5.35 | 0 | 14.7 | 46.6 |

Every crossing settles within 3.6 us with no search in steady state and at most 7.07 mV of ripple,
and no run stopped. The start-up's overshoot is at most 28.3 mV (ss with bcs passives).

XR2 (the bracket search; minutes are each run's wall time with three runs and up to eight other
ngspice runs sharing the machine):

| corner | startup_us (<= 10) | vout_err_mv (<= 20) | ripple_mv (<= 10) | ss_searches (0) | overshoot_mv | code_mean | minutes |
|---|---|---|---|---|---|---|---|
| ss_hot_low | **not settled** (10.999) | 14.19 | **40.5** | **11** | 3.5 | 86.7 | 4.1 |
| ff_cold_high | 1.00 | 0.98 | 7.05 | 0 | 10.5 | 26.9 | 4.8 |
| ff_hot_low | 2.70 | 0.66 | 2.27 | 0 | 6.2 | 79.6 | 4.4 |
| sf | 2.15 | 0.18 | 3.39 | 0 | 9.7 | 45 | 4.7 |
| fs (XR2: stopped at 11.8121 us; R3-E) | 1.90 | 0.44 | 5.20 | 0 | 17.8 | 47.5 | 6.0 |
| ff_passives_wcs | 1.77 | 0.93 | 4.24 | 0 | 3.1 | 43.9 | 4.6 |
| ss_passives_bcs | 2.29 | 0.96 | 3.14 | 0 | 10.5 | 49 | 5.1 |

- In XR2 at ss, 105 C, 1.1 V the bracket search cycled in steady state: 11 searches in the last
  4 us, 40.5 mV of ripple (Design review R-1).
- **No run stops** once the CLK breakpoints cover the decision window (R3-E); with breakpoints inside
  the edges only (XR2), fs stopped at 11.8121 us, 2.1 ns after a rising edge, a comparator
  regenerating (doc/failures/ip_timestep_newton.md).

XR1's start-up figures (commit 2b7b6b7, schematics, pulse CLK): ss_hot_low 3.58 us, 0.26 mV, 1.74 mV
ripple; ff_cold_high not settled (29.3 mV, 148.5 mV ripple, 33 searches); ff_hot_low stopped at
8.21219 us; sf 4.88 us; fs 10.97 us, 72.4 mV ripple, 28 searches; ff_passives_wcs 2.47 us;
ss_passives_bcs 2.59 us.

## Whole IP, the 50 to 500 uA step (step bench, `benches/step.sp`)

**Run XS1** (23 Dec 2026, 22:42 to 23:55 UTC): `make step-crossings` with JOBS=6, that is `signoff
sim -j 6 benches/records.toml step --corner C --at vdd=1.1,1.3 --at temp=-40,105 --at
tphase=0n,30n,90n --at tedge=5.01u,9.01u` for C = tt, slow_cold and fast_hot, on the controller
of rule set W12 (commit 7290659), sa_comp schematic, array_core extracted, nominal models. Each
corner keeps its process and passives (tt typical; slow_cold ss with wcs res, cap and hbt;
fast_hot ff with bcs) and takes VIN and temperature from the --at lists: 72 runs, each crossing
at three phases (VDROOP crossed 0, 30 and 90 ns after a rising CLK edge) and in two states of the
50 uA limit cycle (the edges at 5.01 and 9.01 us). Recovery is counted from the start of the edge
to within 20 mV of the mean 3 to 5 us after the step, as the sign-off rows count it.

| process, passives | temp | VIN | worst undershoot, mV (edge, phase) | worst recovery, us (edge, phase) | best recovery, us | final mean, mV |
|---|---|---|---|---|---|---|
| tt, typical passives | -40 C | 1.1 V | 89.3 (5.01u, 0n) | 1.01 (9.01u, 90n) | 0.59 | 900.7 to 900.8 |
| tt, typical passives | -40 C | 1.3 V | 77.4 (5.01u, 0n) | 0.58 (5.01u, 0n) | 0.33 | 900.7 to 900.8 |
| tt, typical passives | 105 C | 1.1 V | 109.6 (9.01u, 0n) | 1.27 (9.01u, 30n) | 0.78 | 900.7 |
| tt, typical passives | 105 C | 1.3 V | 80.6 (5.01u, 0n) | 0.53 (5.01u, 0n) | 0.34 | 900.8 to 901.0 |
| ss, wcs passives | -40 C | 1.1 V | 95.1 (5.01u, 0n) | 0.73 (9.01u, 0n) | 0.62 | 900.9 |
| ss, wcs passives | -40 C | 1.3 V | 75.5 (9.01u, 0n) | 1.23 (9.01u, 0n) | 0.42 | 900.2 to 901.3 |
| ss, wcs passives | 105 C | 1.1 V | **114.3** (9.01u, 0n) | **1.45** (5.01u, 30n) | 0.88 | 900.5 |
| ss, wcs passives | 105 C | 1.3 V | 78.2 (5.01u, 0n) | 1.29 (5.01u, 0n) | 0.36 | 900.4 to 900.9 |
| ff, bcs passives | -40 C | 1.1 V | 86.2 (5.01u, 0n) | 1.05 (5.01u, 30n) | 0.46 | 900.5 to 900.7 |
| ff, bcs passives | -40 C | 1.3 V | 78.3 (9.01u, 0n) | 1.24 (9.01u, 0n) | 0.32 | 900.6 to 900.8 |
| ff, bcs passives | 105 C | 1.1 V | 107.4 (5.01u, 0n) | 1.33 (9.01u, 90n) | 0.82 | 900.2 |
| ff, bcs passives | 105 C | 1.3 V | 75.9 (5.01u, 0n) | 0.47 (5.01u, 0n) | 0.32 | 900.8 to 901.0 |

Every one of the 72 steps recovers within 2 us (at most 1.45 us, ss, 105 C, VIN 1.1 V, VDROOP
crossed 31 ns after the edge) and undershoots at most 114.3 mV, within the specification's 200 mV
and its 120 mV stretch. The hot end at VIN 1.1 V, where the unit current is smallest, gives the
deepest undershoot at each process. At ff, -40 C, VIN 1.3 V, VDROOP crossed 90 ns after the edge at
5.01 us, the step recovers in 0.54 us (doc/failures/ctrl_step_landing_high.md).

What was not run: mismatch at the crossings, the loadreg bench at the crossings, and the step at
the crossings of process with the passives of another corner (sf, fs, ff_passives_wcs,
ss_passives_bcs).
