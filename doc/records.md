# Records outside CI

Two records that CI does not run, each a make target on `benches/records.toml` (the sign-off
configuration's corners, cells and options, outside signoff/); the third target there, `make
step-crossings`, is recorded in doc/crossings.md. Both ran on the controller of rule set W12
(commit 7290659), the comparators from their **schematic** and array_core from its **extracted** layout less
its shorted dummies, one ngspice thread a run, nominal models (no mismatch). The figures were read
from each run's logs.

## SW: the step at ten clock phases, transistors beside the model

`make step-sweep` (JOBS=2: `signoff sim -j 2 benches/records.toml model --corner C --at
tphase=0n,...,90n` for fast_hot, then slow_cold, 23 Dec 2026, 22:55 to 23:50 UTC, beside the
crossings' step record). Each phase is a run of the model bench: the array and comparator
benches at the corner, the step deck with its VDROOP crossing placed tphase after a rising CLK
edge, and the loop model at the same instant, CLK phase and codes before the step
(doc/failures/model_bench_limit_cycle_state.md). 50 uA to 500 uA, 10 ns edge, 1 nF.

| corner | tphase (ns) | crossing after the edge (ns) | undershoot, transistors / model (mV) | error | recovery, transistors / model (us) |
|---|---|---|---|---|---|
| fast_hot | 0 | 0.4 | **75.9** / 75.4 | 0.64 % | 0.47 / 0.47 |
| fast_hot | 10 | 10.6 | 71.6 / 71.2 | 0.64 % | 0.45 / 0.45 |
| fast_hot | 20 | 21.9 | 67.0 / 66.6 | 0.59 % | 0.43 / 0.43 |
| fast_hot | 30 | 33.1 | 62.3 / 62.0 | 0.48 % | 0.42 / 0.42 |
| fast_hot | 40 | 44.4 | 57.7 / 57.4 | 0.45 % | 0.40 / 0.40 |
| fast_hot | 50 | 55.7 | 53.0 / 52.8 | 0.32 % | 0.38 / 0.38 |
| fast_hot | 60 | 67.0 | 48.3 / 48.2 | 0.22 % | 0.36 / 0.36 |
| fast_hot | 70 | 70.2 | 50.8 / 51.1 | 0.48 % | 0.38 / 0.38 |
| fast_hot | 80 | 80.2 | 46.8 / 47.1 | 0.58 % | 0.36 / 0.36 |
| fast_hot | 90 | 90.2 | 42.8 / 43.1 | 0.70 % | 0.34 / 0.34 |
| slow_cold | 0 | 0.5 | **95.1** / 95.0 | 0.12 % | 0.72 / 0.72 |
| slow_cold | 10 | 10.5 | 91.5 / 91.4 | 0.17 % | 0.71 / 0.71 |
| slow_cold | 20 | 20.9 | 87.9 / 87.7 | 0.17 % | 0.69 / 0.69 |
| slow_cold | 30 | 31.7 | 84.3 / 84.1 | 0.24 % | 0.68 / 0.68 |
| slow_cold | 40 | 42.5 | 80.6 / 80.4 | 0.22 % | **0.94** / 0.97 |
| slow_cold | 50 | 53.3 | 77.0 / 76.8 | 0.33 % | 0.86 / 0.88 |
| slow_cold | 60 | 64.1 | 73.4 / 73.1 | 0.32 % | 0.75 / 0.77 |
| slow_cold | 70 | 70.4 | 79.6 / 69.5 | **12.71 %** | 0.65 / 0.65 |
| slow_cold | 80 | 80.4 | 75.8 / 65.9 | **13.14 %** | 0.64 / 0.59 |
| slow_cold | 90 | 90.4 | 72.1 / 72.2 | 0.06 % | 0.62 / 0.62 |

Both settle at every phase, on the model and on the transistors, within 0.97 us: the
specification's 200 mV and 2 us (and the 120 mV stretch) hold at all twenty. The worst undershoot
is 95.1 mV at slow_cold with the crossing just after a rising edge: it misses that sample, and the
droop is sensed almost a period after the crossing, against about 70 ns at the specification's
placement (20 to 40 ns). The deck places the crossing within 0.5 ns of the asked phase at 0, 10 and
70 to 90 ns; from 20 to 60 ns it lands 1 to 7 ns late (the first pass's estimate from VOUT's
slope), which the second column shows.

**Where they differ.** At slow_cold 70 and 80 ns the model's undershoot is 10 mV less. The model's
codes before the step match the transistors' (7, 8, 5 at 70 ns), but at the first CLK edge after
the step VOUT was 0.9008 V on transistors and 0.8997 V in the model: the transistors' track moved
down one code, the model's moved back up by 3. Four codes less for three periods at 8 uA each is
the 10 mV. Neither is wrong: a 1 mV difference after 5 us of limit cycle is below what the
model is fitted to reproduce, and the bench matches only the codes before the step. At 30 ns
the record gives 0.24 %, as the row model_agreement does at slow_cold.

## EN: EN and RST_N pulsed under 1 mA

`make en-toggle` (here its three runs side by side, `signoff sim -j 1 benches/records.toml
en_toggle --corner C`, 23 Dec 2026, 23:50 to 23:59 UTC). benches/en_toggle.sp holds 1 mA throughout: EN high at
0.5 us, low at 8 us and high again at 10 us; RST_N low at 16 us and released at 16.5 us; the run
ends at 24 us.

| corner | code with EN low / in reset | VOUT minimum while off (V) | back within 20 mV after EN (us) | after RST_N (us) | overshoot after EN returns (mV) | VOUT at t = 0 / minimum / peak (V) |
|---|---|---|---|---|---|---|
| tt | 0 / 0 | 0.000015 | 3.89 | 4.09 | 7.7 | 0.0000001 / -0.000013 / 0.908 |
| slow_cold | 0 / 0 | 0.000015 | 4.63 | 4.83 | 8.3 | 0.000000 / -0.000009 / 0.908 |
| fast_hot | 0 / 0 | 0.000022 | 3.03 | 3.23 | 24.6 | 0.000007 / -0.000008 / 0.925 |

From 0.5 us after EN falls, and 20 ns after RST_N falls, the code is 0, and VOUT falls toward 0 V
under the load;
the bench's sink is I_load tanh(VOUT / 0.1 V), so VOUT never goes below 0 V (DR-4). On EN's return
and after the reset pulse the controller starts up again from code 0, as from power-up.
