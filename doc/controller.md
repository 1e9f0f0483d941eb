# elbow-rail controller

The controller (`rtl/elbow_rail_ctrl.sv`, sg13g2_stdcell, supplied from VIN) turns the two
comparator decisions into the array's 8-bit code once every 100 ns. It tracks the load one code a
period, and on a droop, a release or at start-up it lands the code on the charge balance of the
interval that VOUT spent away from VREF. It has 43 flip-flops and three clock gates
(`rtl/elbow_rail_cg.sv`). The rules were chosen on the loop model over every corner, supply, offset
and clock phase, mended where the loadreg bench on transistors missed (set T5;
doc/failures/ctrl_rebuild_rule_sets.md keeps every set tried), and mended again where the step
recovered late at the crossings of the corners (set W12; doc/failures/ctrl_step_landing_high.md).

## Ports

| port | role |
|---|---|
| clk_cap | CLKD, CLK delayed past the slowest comparator decision. UP and DROOP are captured here, and EN is synchronised here. |
| clk_upd | CLKU, at least 4 ns after CLKD and at most 16 ns after CLK. The code and the state update here. |
| rst_n | Clears every flop at once (code 0). Released through two flops on clk_upd. |
| en | Two flops on clk_cap and one more period before the code moves. Low: code 0, start-up re-armed. |
| up, droop | The comparator decisions: VOUT below VREF, VOUT below VDROOP. |
| d[7:0] | The code. Bit i turns on 2^i units. It saturates at 0 and 255 and never wraps. |
| cmp_en | The synchronised enable, retimed on clk_cap's falling edge so that the comparators' gated clock makes no runt pulse. |

Every candidate next state is formed four times from registered state, once for each (up, droop)
pair, in the 96 ns after CLKU; the captured decisions only drive a 4:1 select in the CLKD to CLKU
window (Design review, R-10).

## Modes

```
  reset, EN low
       |
       v      DROOP clears, below VREF              VOUT above VREF
    CLIMB ------------------------------> LIFT_HOLD ---------------> TRACK
       |                                     ^   | DROOP              |  ^  ^
       | DROOP clears, above VREF            |   v                    |  |  |
       |            DROOP clears, below VREF |                        |  |  |
       |     +------------------------ DROOP_HOLD <---- DROOP falls --+  |  |
       |     | DROOP clears, above VREF      ^                           |  |
       v     v                               | DROOP                     |  |
     DRAIN <------ 5th sample above VREF ----|---------------------------+  |
       |                                     |                              |
       | VOUT below VREF                     |                              |
       v                                     |         VOUT above VREF      |
     REFILL ---------------------------------+------------------------------+
```

FIRST_RUN is drawn as TRACK: it is the track after a lift that passed VREF in its first period,
with an earlier cut in its first run and a larger move back until a walk between two VREF crossings
is shorter than 5 periods.

| mode | code | leaves when |
|---|---|---|
| TRACK (0) | +1 a period below VREF, -1 above; at a VREF crossing it moves back by 3, or by (n + 3) / 2 when n, the periods since the crossing before, is 8 or more | DROOP falls in: DROOP_HOLD at code + 32. The 5th sample above VREF in a row: DRAIN at code 0. In the first run after a search, the 12th sample cuts the code by an eighth and four more samples are allowed. |
| CLIMB | +4 a period while DROOP is set | DROOP clears: the cut c - 7056 / c (c the crossing code) and DRAIN; if VOUT is still below VREF, the cut plus 3 and LIFT_HOLD, walking at once |
| DROOP_HOLD | holds; +32 two periods after the jump and every three periods after that while DROOP stays set | DROOP clears: the landing L + 3 below VREF (LIFT_HOLD), or below L by half the code's excess over L above it (DRAIN) |
| LIFT_HOLD | holds 3 periods (none after the start-up), then +4 a period | VOUT above VREF: back by 3 if it never walked, else a quarter of the way up the walk from its entry code; TRACK, or FIRST_RUN where VOUT passed VREF in the lift's first period. DROOP: +16, DROOP_HOLD |
| FIRST_RUN (6) | as TRACK, but a VREF crossing after 5 periods or more moves back by (n + 3) / 2 | its first run's 6th sample above VREF in a row cuts the code by an eighth; the 12th cut and the 16th release follow as in TRACK. A VREF crossing after fewer than 5 periods: TRACK. DROOP falls in: as TRACK |
| DRAIN | halves every 4 periods | VOUT below VREF: REFILL. DROOP: a droop at the refill code + 32 |
| REFILL | the refill code, +2 a period after 3 periods | VOUT above VREF: the interval's mean, TRACK. DROOP after 2 periods: +32, DROOP_HOLD |

## Landing on the charge balance

The code of every period is summed from each VREF crossing and each fall through VDROOP (S, n
periods; the opening period at half weight; S and n halve together at 32 periods). Between two
crossings the charge on the 1 nF returns, so the mean code m = (S + c/2) / (n + 1) is the load,
biased by the unit's VDS: a unit gives more current deep in a droop and less high above VREF. The
landings correct for it toward the last code c:

| landing | equation |
|---|---|
| droop, VOUT below VREF (L) | m + (c - m) k, k = 0, 1/8, 1/4, 1/2 for n < 2, 2 to 3, 4 to 7, 8 or more; c is the code before the last raise (c - 32) when DROOP clears in the period after that raise |
| release, VOUT above VREF | m - (m - c) / 4 |
| refill after a drain | m - (m - c)/4, lifted by a quarter of its distance from the drain's code |
| start-up | c - c0^2 / c, c0 = 84 codes, the no-load crossing code of a 4-code climb at the smallest unit current |

## Constants

| name | value | why |
|---|---|---|
| CLIMB | 4 codes a period | reaches 1 mA at slow_cold and VIN 1.1 V in about 4 us; the cut removes the excess |
| ZERO_LOAD_SQ | 7056 (84^2) | the cut stays below the load for the smallest unit current |
| LIFT | 3 codes | VOUT returns to VREF from a droop landing |
| RUN | 5th sample above VREF | the track's own runs above VREF last up to 4 samples |
| GRACE | 12th and 16th samples | the first run after a search, where a landing may be up to 10 codes high; after a lift that passed VREF in its first period, also a cut at the 6th |
| HOLD | 3 periods | a lift or refill holds before it walks |
| jump, raise | +32 | covers 450 uA at the largest LSB in a period |
| droop from a lift | +16 | the lift sits just below the load, so the search takes its next binary step |

## Figures on the model

`python3 model/run.py` (the score, about 6 minutes on 8 cores) on this RTL with model/fits.csv,
over fifteen cases: each corner at VIN 1.1 and 1.3 V, tt at 1.2 V, and the crossings of process and
temperature (ff at -40 C, ss at 105 C, tt at -40 and 105 C), each at VIN 1.1 and 1.3 V:

| record | points failing | figures |
|---|---|---|
| limit, nominal | 0 of 90 | |
| limit, offset pairs at +-10.6 mV | 5 of 360 | a droop cycle with the pair at -10.6 / +10.6 mV at ff / -40 C and tt / -40 C, VIN 1.3 V, and at ss / 105 C, VIN 1.3 V, 500 uA; one late move at ss / 105 C, VIN 1.1 V, 1 mA |
| limit, VREF comparator alone at +-14.2 mV | 1 of 180 | tt / -40 C, VIN 1.3 V, 100 uA |
| settled walk, ten phases | 110 of 1050 | every level's mean within 20 mV (worst 11.8 mV, slow_cold VIN 1.3 V); the misses are ripple or one late move, most at 1 mA |
| step 50 to 500 uA, ten phases in each of eight consecutive periods | 0 of 1200 | undershoot at most 118.7 mV (ss / 105 C, VIN 1.1 V), recovery at most 1.69 us (tt, VIN 1.3 V) |
| start-up at 0.5 and 1 mA | 0 of 30 | at most 5.74 us and 42.5 mV |
| second step inside a search | 2 of 90 | 1 mA to 500 uA to 50 uA at ss / 105 C, VIN 1.1 V: a search still in the last 2 us |
| light: start-up into 50 uA, offsets of -4 to +4 mV, judged 4.5 to 6 us | 18 of 225 | 2 at tt VIN 1.1 V, 5 at ff / -40 C VIN 1.1 V, 11 at ss / 105 C |

On the nine cases that the score held before the crossings were added (each corner at both ends
of VIN, tt at 1.2 V, ff / -40 C), the counts are limit 0 / 2 / 0, walk 43 of 630, step 0 of 720,
start-up 0 of 18, second step 0 of 54 and light 7 of 135.

These are **model** figures. The transistor figures are in the README and the datasheet; where
the transistors still miss (the loadreg rows at fast_hot VIN 1.1 V and slow_cold VIN 1.3 V, and
in mismatch samples, one of them a droop landing about 30 codes low at 1 mA), the failure notes
give the cause.

## Tools

- `python3 model/run.py [limit walk step startup second light walk25] [--rtl FILE] [--only REGEX]`:
  the records and, with no record named, the score table. `--only` keeps the traces
  (t_ns, vout_v, code, mode, load_code) in build/model/traces/.
- `python3 model/logic_bench.py`: the self-checking bench (row logic_bench). It runs the RTL in the
  loop model with `model/elbow_rail_checks.sv`: code 0 in reset and with EN low, no wrap, the code
  held at 255 under an overload and at 0 under an injected current, every new droop answered by a
  higher code within two updates, no search and the ripple and mean of every settled level at six
  loads and three cases, and a 248 us load profile that takes every ordered pair of loads once.
- `bash tests/logic/ctrl_reset.sh`: Icarus, every input unknown at first; `unknown_outputs`.
- `make model-fits`: the corner table model/fits.csv from the model_blocks bench, at the three
  corners and the four crossings of benches/crossings.toml (ff_cold_high, ss_hot, tt_cold, tt_hot).
- In ngspice the controller is `spice/ctrl_cosim.spice`: d_cosim on a Verilator library built by
  `make build` (vlnggen of rtl/elbow_rail_cosim.v, elbow_rail_ctrl.sv and elbow_rail_cg.sv). The
  wrapper has one input vector {droop, up, en, rst_n, clk_upd, clk_cap} and one output vector
  {cmp_en, d[7:0]}, because vlnggen reorders ports.
