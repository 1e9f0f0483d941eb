# sa_comp: StrongARM comparator with SR latch and CLKD/CLKU clocks

xschem leaf `cells/sa_comp.sch` (symbol `cells/sa_comp.sym`), two instances in the IP
(xcmp_reg: INP = VREF, Q = UP; xcmp_droop: INP = VDROOP, Q = DROOP; INN = VOUT in both).
Netlist: `make build/sa_comp.spice`. Bench: `benches/comp.sp` with `benches/comp_meas.py`.

## Ports

`CLK EN INP INN Q QB CLKD CLKU VDD VSS` (the order of the .subckt line xschem writes).

| port | meaning |
|---|---|
| CLK | 10 MHz clock, 0 to VIN; the decision is taken on its rising edge |
| EN | high: the core is clocked. Low: core held in precharge (no decision, no dynamic current), SR latch cleared to Q = 0, QB = 1. CLKD and CLKU keep running |
| INP, INN | inputs, 0.87 to 0.92 V; each goes through its own 9.9 kohm rppd to a gate with 0.5 pF cmim |
| Q, QB | Q = 1 when INP > INN; held through the precharge half |
| CLKD | CLK delayed: the controller's capture clock (samples Q) |
| CLKU | CLKD delayed: the controller's code-update clock |
| VDD, VSS | VIN (1.1 to 1.3 V) and ground |

## Circuit

- Clock: CLK -> inverter -> ckb -> inverter -> ck. The delay chain starts at ckb; the core clock is
  clkc = NOT NAND(ck, EN), taken after that tap, so EN gates the core only.
- StrongARM: tail 0.3u/1u (a current limit, so the input pair works at low overdrive and its gain
  ahead of the latch is highest), NMOS input pair 2.5u/0.6u, N cross pair 1u/0.4u, P cross pair
  0.3u/0.2u, precharge of the X and D nodes.
- Each X node drives an inverter (the same load whatever the latch state), the inverters drive a NOR
  SR latch. The brief asked for a NAND SR latch on X: it left a ~1 mV memory of the last decision
  (doc/failures/sa_comp_latch_memory.md).
- EN low clears the latch through one NMOS on Q (doc/failures/sa_comp_metastable_start.md): a defined
  start, also after a failed operating point, as long as EN starts low (it comes from a reset flop).
  Started with EN high and no clock edge, the latch can sit at its midpoint (seen at fast_hot: Q = QB
  = 0.59 V and 24 uA through the NOR gates).
- Kickback (DR-7): the same rppd + cmim network on both inputs, inside the cell. The tail's kick is
  set by the internal 5 ns RC on both gates, whatever the source resistance (0 to 10 kohm), so it is
  common-mode. It also delays VOUT's sensing by ~5 ns.
- Delay chain: D1 (0.15u/6u PMOS on the output side of a minimum switch) rises slowly, D2 turns it
  into a fall, D3 drives CLKD; U2 (0.15u/11u) then U3, U4 make CLKU from the same point. Every stage
  meets a slow edge with a weak device (0.15u/1u) on the other side, so the crowbar current stays small.
- Local VIN decoupling 0.15 pF (cmim). Wire loads: 0.3 to 1 fF per internal net, estimates.

## Figures

All from `signoff sim signoff/elbow_rail.toml comp --corner C` (schematic netlist, models at the
corner, the standard stimulus of the brief: VDD through 1 ohm, CLK through 50 ohm with 1 ns edges, EN
through 1 kohm, INP through 10 kohm or 0 ohm with 1 pF, INN on 1 nF through 0.1 ohm, Q/QB 3 fF,
CLKD/CLKU 10 fF). Offsets are quantised by the fine ramp (0.6 mV a period, up and down grids 0.3 mV
apart): +-0.15 mV each, so kick_shift_mv is good to about +-0.3 mV and reads alike at every corner.

| figure | tt (1.2 V, 27 C) | slow_cold (ss, 1.1 V, -40 C) | fast_hot (ff, 1.3 V, 105 C) | limit / budget |
|---|---|---|---|---|
| offset_mv (10 kohm, nominal models) | -0.65 | -0.63 | -0.66 | sigma near 5 |
| offset_0ohm_mv | +0.10 | +0.12 | +0.09 | |
| kick_shift_mv | 0.75 | 0.75 | 0.75 | <= 2 (DR-7) |
| tdec_ns (1 mV, slower sign) | 1.57 | 2.29 | 1.33 | |
| clkd_ns | 3.93 | 5.17 | 3.02 | > tdec; <= ~10 at slow_cold |
| clkd_margin_ns | 2.36 | 2.88 | 1.70 | >= 1 (row capture_margin) |
| clku_ns | 10.25 | 13.50 | 7.85 | <= 16 at slow_cold |
| clku_ns - clkd_ns | 6.32 | 8.34 | 4.83 | >= 4 |
| energy_fj per 100 ns period | 161.9 | 122.7 | 241.8 | |
| iq_ua (mean, 10 MHz) | 1.35 | 1.12 | 1.86 | 1.4 at tt (1.0 core + 0.4 clocks) |

Offset with mismatch: `signoff sim signoff/elbow_rail.toml comp --corner tt --samples 20`
(schematic, fixed seeds 1 to 20): 20 of 20 runs gave figures; offset_mv mean +0.31 mV,
**sigma 4.74 mV**, range -9.0 to +6.8 mV; kick_shift_mv at most 0.75 mV; clkd_margin_ns at least
2.04 ns; tdec_ns 1.53 to 1.61 ns.

Power split at tt (scratch run of the same netlist with the clock running and EN held low, so only
the clock buffers, the chain and its loads draw): 0.70 uA for the clock buffers, the CLKD/CLKU chain
and the 2 x 10 fF bench loads (0.24 uA of it is charging those loads), hence about 0.65 uA for the
comparator core and latch. Against the plan: core 0.65 uA of 1.0 uA; clocks 0.70 uA of 0.4 uA,
**over by 0.3 uA**; the sum 1.35 uA is within the 1.4 uA of both. fast_hot draws 1.86 uA
(leakage at 105 C; the Iq row is judged at tt).

## Noise (estimate)

ngspice has no periodic noise analysis, so the input-referred noise is estimated with `.noise` at a
bias that stands for the integration phase (`benches/comp_noise.sp`; run:
`signoff sim benches/crossings.toml comp_noise --corner tt`, schematic, nominal models).

- While the comparator integrates, the tail is on, the precharge devices are off, and the pair's drain
  currents discharge the D and then the X nodes; the decision is the charge difference removed before
  the X nodes fall by about |Vtp| (0.35 V taken) and the P cross pair starts regeneration. A current
  integrated for T_int is a boxcar filter with a noise bandwidth of 1 / (2 T_int).
- T_int from the cell itself (transient, INP = INN = 0.9 V): clkc at VDD/2 to xp at VDD - 0.35 V,
  **0.47 ns** at tt, so f_enbw = **1.07 GHz**.
- The bias: the cell's tail, pair and N cross pair at their sizes, tail gate at VDD, the X nodes held at
  VDD - 0.175 V (halfway through their fall) by DC sources whose 0 V meters carry the drain currents;
  each input through its rppd onto its cmim, INP's outer node on the VREF pin's 10 kohm and 1 pF.
  Operating point at tt: 15.1 uA in each side, common source 0.43 V, D nodes 0.62 V; gm of one input
  device 154 uS (gm/Id 10 /V).
- The output is the differential drain current; its noise integrated to f_enbw, divided by the
  low-frequency gm, is the input-referred noise (the input is quasi-static against T_int, so the noise is
  referred by the gain at low frequency, not by the gain at each frequency: above the gates' 32 MHz RC
  pole the gain falls while the pair's own noise does not).

| figure (tt, schematic) | value |
|---|---|
| input-referred noise, 1 kHz .. 1.07 GHz (with flicker) | **0.42 mV rms** |
| the same from 1 MHz (white part) | 0.42 mV rms |
| offset sigma (20 seeds, above) | 4.74 mV |

So noise is about a tenth of the offset sigma and does not move the offset budget; it matters only for
inputs within about 1 mV of the threshold, where the loop's own ripple (about 5 mV peak to peak) already
dithers the decisions. The gates' kT/C on 0.5 pF (91 uV rms each) is part of the figure; by hand, the pair's channel
noise (4kT x 0.8 x gm for each device over 1.07 GHz, about 0.43 mV referred) is most of it. Flicker adds little because the
integration bandwidth is so wide. Not run: slow_cold and fast_hot, mismatch; the estimate leaves
out the regeneration phase (its noise is divided by the gain already built up) and the kickback
transient.

## Not done or not met

- Clock-chain power: 0.70 uA against 0.4 uA (above). A long-channel stage costs about its channel
  charge per ns of delay; the 10 fF loads alone take 0.24 uA.
- Bench run time: 20.4 to 21.1 s of CPU per corner run (measured with the machine loaded, load
  average 15 to 25 on 8 cores), against <= 20 s. Most of it is the delay chain's slow edges.
- Offset sigma was run at tt only; slow_cold and fast_hot were run without mismatch.
- No layout; the wire loads are estimates. The noise is an estimate at one bias (above), at tt only.
- Crossings of the corners (doc/crossings.md; `bash benches/crossings.sh`, schematic): two of the
  project's own rows miss outside the specification's corners. update_window (CLKU - CLKD, at least
  4 ns) reads 3.92 ns at ff, -40 C, 1.3 V; update_by (CLKU, at most 16 ns) reads 17.5 ns at ss,
  105 C, 1.1 V. Both are set by the long-PMOS stages of the delay chain, whose delay spreads 2.8x
  between those two corners (CLKU - CLKD 3.92 to 10.82 ns). Scaling the two stages in proportion,
  CLKD cut to its 1 ns capture margin at ff, -40 C, 1.3 V and the window raised to 4 ns there give
  CLKU about 16.5 ns at ss, 105 C, 1.1 V (a hand estimate from these runs): no choice of the two long
  PMOS meets both ends, so the chain needs a delay element that spreads less (an rppd-cmim RC into a
  threshold, say), which was not done in this round.
- Near-balanced decisions (scratch bench at slow_cold, whole-IP options, inputs within 0.1 mV of the
  threshold, 40 decisions): both X-node inverter outputs rise above 0.3 V together for up to
  0.83 ns, so the NOR latch sees set and reset at once, and Q is in transition for up to 0.72 ns
  (CLKD samples it 5.2 ns after the edge). The losing X node dips to 0.46 to 0.61 V there, and the
  inverters' threshold cannot go below about 0.49 V at ss, -40 C (the NMOS threshold): an output
  stage whose set and reset exclude each other (each side's detector enabled by the other X node) is
  the change to make. Tried (22 Dec 2026, runs R3-B and R3-C of doc/failures/ip_timestep_newton.md):
  each X-node inverter's PMOS source on the other X node, so its output can rise only when the X
  nodes differ by more than |Vtp|. It met this cell's rows at tt, slow_cold and fast_hot (capture
  margin 2.06 / 2.51 / 1.45 ns, update window 6.32 / 8.34 / 4.83 ns), but the whole-IP runs with it
  stopped on "timestep too small" sooner than with the present stage (iq at tt at 1.61 us) and one
  of 20 mismatch seeds of this bench stopped at 1.45 us, so it is not in the netlist; the overlap
  stays open (pending comp_setreset_overlap).
