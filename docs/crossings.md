# Crossings of the corners

The specification's three corners pair slow with cold and low VIN, fast with hot and high VIN. The
crossings here pull those apart, and set passives against transistors: each block's shortest bench
(comp, array) and the whole-IP start-up bench, once at each crossing. They are not sign-off rows and
not part of CI (the configuration, `benches/crossings.toml`, lives outside signoff/).

**Run.** `bash benches/crossings.sh /tmp/stop/crossrun 2` (two runs at a time, one ngspice thread
each, 22 Dec 2026, 02:36 to 03:01 UTC), on the sources of commit 2b7b6b7: sa_comp and array_core
from their **schematics** (build/sa_comp.spice, build/array_core.spice), the controller through the
Verilator library build/cosim/elbow_rail_cosim.so built at 01:31 UTC from the committed RTL,
options `method=trap reltol=1e-3 rshunt=1e12` as in the sign-off configuration. Every figure below
is from that run; each run's folder is `/tmp/stop/crossrun/<bench>_<corner>/`. Nominal models (no
mismatch). Limits quoted are the specification's rows and the project's own rows; where a row is
asked at another VIN or corner, the figure is shown for what it says, not as a pass.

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
of the two stages meets both (docs/blocks/sa_comp.md, "Not done or not met"). Not mended here: it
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

Minutes are each run's wall time with two runs (and one other ngspice run) sharing the machine.
The script exits non-zero because one run stopped.

| corner | startup_us (<= 10) | vout_err_mv (<= 20) | ripple_mv (<= 10) | ss_searches (0) | overshoot_mv | code_mean | minutes |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 3.58 | 0.26 | 1.74 | 0 | 6.6 | 92 | 7.4 |
| ff_cold_high | **not settled** (10.999) | **29.30** | **148.5** | **33** | 94.6 | 29.5 | 8.3 |
| ff_hot_low | stopped at 8.21219 us | | | | | | 5.0 |
| sf | 4.88 | 0.21 | 3.43 | 0 | 60.0 | 45 | 7.7 |
| fs | **10.97** | 4.41 | **72.4** | **28** | 28.4 | 45 | 8.1 |
| ff_passives_wcs | 2.47 | 0.96 | 4.16 | 0 | 54.3 | 43.9 | 8.0 |
| ss_passives_bcs | 2.59 | 0.97 | 3.15 | 0 | 27.9 | 49 | 8.6 |

- **ff, -40 C, 1.3 V: the loop does not settle.** The code cycles between about 3 and 75 (at 8.0 to
  9.2 us: 43, 42, 31, 15, 7, 3, 7, 71, 39, 38, 28, 14, 7 at 100 ns steps) and VOUT between 0.84 and
  0.98 V: as read from that trace, each release walks the code down until VOUT falls through VDROOP, the
  search then jumps far past the load's code (LSB 18.4 uA there, code about 29 for 0.5 mA), and the next release
  starts again. A controller matter (its search landing and release rules at the largest LSB),
  outside the files of this round; reported for the pending list.
- **fs, 27 C, 1.2 V: the same kind of cycle**, smaller: start-up 10.97 us (limit 10), ripple
  72.4 mV, 28 searches in the last 4 us.
- **ff, 105 C, 1.1 V: the run stopped** on "timestep too small" at 8.21219 us, 2.2 ns after a
  rising CLK edge: the failure of Design review R-3 (docs/failures/ip_timestep_newton.md); no
  figure.

What was not run: mismatch at the crossings, the loadreg and step benches at the crossings, and
the extracted layout (array_core is drawn; these runs use its schematic).
