# Whole-IP runs stop on "timestep too small": one Newton failure that no smaller step recovers

Design review, R-3. Follows doc/failures/ip_timestep_mismatch.md (the bare CLK node, fixed there).
Status: **fixed in the stimulus** (section "Fix" at the end): in run S5, the sign-off run of a fresh-clone CI at commit 3e87603, none of the 27 whole-IP runs stopped. Earlier sections: the runs below are schematic, by hand on the run folders that
`signoff sim` wrote (run.sp rerun with SPICE_USERINIT_DIR at signoff's .spiceinit), one ngspice
thread each, with 3 to 4 such runs sharing the machine.

**Seen.** Run S3 (trap, reltol 1e-3, 1 ns maximum step): 5 of 28 whole-IP runs stopped. Reproduced:
`signoff sim signoff/elbow_rail.toml startup --corner slow_cold --out /tmp/stop/su_sc` stopped at
8.01251 us (its 1 mA run beside it finished: startup_1ma 9.36 us), and its run.sp by hand stopped
there again (4.4 min).

**What the stop is.** ngspice's rusage of the stopped run: the last time point took 1313 Newton
iterations, 13 attempts of 101, each followed by a cut of the step by 8, from 1 ns to 1.25e-21 s;
no node or device is named ("cause unrecorded"). ngspice raises any iteration limit under 100 to
100, which is why `.option itl4=30` and `=100` gave identical runs (same iteration counts, same
stop); with `itl4=1000` the same deck passed 8.01251 us and stopped at 11.1126 us, after 13 attempts
of 1001 iterations. So it is not a slow Newton loop but one that does not converge at any step size.
A step of 1e-21 s pins every node with a capacitor; such a loop cannot be the circuit's dynamics.

**The finding.** The same deck stopped by `stop when time > 8.01249u` and resumed with no option
changed ran past 8.01251 us (and stopped at 8.61262 us, 2.6 ns after a later rising edge); options
changed at that stop changed nothing (itl4 200 and gmin 1e-10 gave the identical run: options set
mid-run do not reach the analysis). What the interruption changed is where Newton starts. In
ngspice's OSDI interface (the PSP transistors and the r3_cmc resistors are OSDI models) every
evaluation reads its terminal voltages from the previous Newton iterate, also on the first
iteration of a retried time point, and an evaluation whose voltage limiting acted counts as not converged; built-in SPICE models instead restart a retried point from their stored, extrapolated
states (read in ngspice's source, the OSDI load and the built-in models' MODEINITPRED branch;
no run here isolates it). So after one Newton failure the retries start from the failed iterate, not from the last
accepted point, and the limiting keeps the loop from closing at every smaller step. Every stop
seen has that first failure at a point where a few nodes form a high-gain loop for a step longer
than their time constant: the VREF comparator regenerating from a sub-millivolt input (8.01251 us:
X nodes 0.43 and 0.55 V, inverter outputs 0.35 and 0.11 V, UP still low), or CLK crossing the
comparators' first clock inverters (0.41 to 0.51 ns into a rising edge in the runs with gear,
pivrel 0.1 or gmin 1e-10 plus pivrel 0.1; 0.6 ns into a falling edge). Nothing in the saved
waveforms up to the stop is out of range.

**Tried, by run** (`startup` at slow_cold unless named; "ran" = to its end):

| change | result |
|---|---|
| none (S3 options) | stop 8.01251 us (every run) |
| stop at 8.01249 us, resume, no change | past it; stop 8.61262 us |
| itl4 30 / 100 / 1000 | 8.01251 / 8.01251 / 11.1126 us |
| gear (reltol 1e-3) | 1.71045 us (CLK at 0.49 V, rising) |
| pivrel 0.1 (pivot threshold; numerical only) | ran (8.4 min); but `step` slow_cold stopped at 1.66058 us and `iq` tt at 6.16051 us (commit 4fa4566 with pivrel in a scratch clone) |
| pivrel 0.1 with Sparse instead of KLU | `step` slow_cold: 1.66058 us, unchanged |
| gmin 1e-10 | ran (8.2 min); with pivrel 0.1, `step` slow_cold stopped at 0.96041 us |
| trap at reltol 1e-4 (a tolerance ten times tighter: smaller steps through the same points) | ran (13.7 min against 8.2 to 8.4 min for the runs at 1e-3 beside it); `iq` tt ran (12.6 min): iq 2.77 uA; `step` slow_cold ran (20.0 min; undershoot 61.6 mV, recovery 3.53 us, droop crossing 30.5 ns after the edge); `loadreg` slow_cold at VIN 1.3 V ran (vout_err 53.0 mV, the figure the review's gmin run gave); `loadreg` tt at VIN 1.1 V ran (19 min; vout_err 13.8 mV); but `iq` fast_hot stopped at 3.06038 us (0.4 ns into a falling edge), a deck that runs at 1e-3 (iq 4.50 uA, 6.2 min; `signoff sim -j 1 --schematic --samples 0 signoff/elbow_rail.toml iq --corner fast_hot` at commit 9305223, /tmp/stop/r3/iq_fh) |
| comparator: X inverters N 0.6u / P 0.15u, P cross pair 0.6u | 11.3129 us |
| comparator: Q and QB each through two inverters | 5.51265 us |
| both comparator changes | 4.26064 us (0.6 ns into a falling edge) |

The slow_cold start-up figures of the two runs that ran through agree (pivrel 0.1 / gmin 1e-10):
startup 3.860 / 3.860 us, vout_err 0.881 / 0.882 mV, ripple 2.80 / 2.80 mV, no search in steady
state (benches/ipmeas.py on their ip.txt; schematic). A change that moves the first Newton failure
moves the stop; none removes it: even reltol 1e-4, which ran five decks that stop at 1e-3, stopped
one that runs at 1e-3, and costs 1.6 to 1.9 times the run time (the whole-IP runs would take
75 to 110 core-minutes more in CI, against a budget of 180 for all of it). Those runs: `signoff sim -j 1 --schematic
--samples 0` in a scratch clone of commit 4fa4566 with only `[spice] options` changed, folders
/tmp/stop/r4/. The review's gmin 1e-10 runs (four of five decks ran) fit the
same reading.

**Fix: not found in this round.** What it needs is the step after a failed Newton loop to restart
from the last accepted solution, which is ngspice's behaviour (not an option of it), or no Newton
failure at those two kinds of points. A circuit change only moves the points (the table); the
simulator options tried either move them or add conductance to every junction (gmin). Open:
R-3 stays open with these runs as its record.

**Kept for the comparator.** A comparator bench at slow_cold with inputs within 0.1 mV of the
threshold (scratch, whole-IP options, 40 decisions) showed both X-node inverter outputs above
0.3 V together for up to 0.83 ns (the NOR latch sees set and reset at once) and Q in transition
for up to 0.72 ns; the capture flop samples UP at CLKD, 5.2 ns after the edge. The inverters'
threshold cannot go below about 0.49 V at ss, -40 C, while the losing X node dips to 0.46 to
0.61 V: a set/reset-exclusive output stage is the design change to make (doc/blocks/sa_comp.md).

**Later reading of the S4 stops (hand runs, not a fix).** The five S4 stops (extracted array_core,
schematic comparators) fall at: startup slow_cold 11.1113 us, 3.3 ns after a rising CLK edge (the
VREF comparator regenerating); startup_1ma 6.66066 us, loadreg slow_cold 1.3 V 5.56056 us, loadreg tt
sample 4 at 1.1 V 11.3606 us and at 1.3 V 3.66042 us, each 0.42 to 0.66 ns into a falling CLK edge.
The last deck, rerun by hand from its S4 run folder with the comparators' nodes saved, stopped at
3.66042 us again (2.65 min): before the stop the time step doubles on the linear part of CLK's ramp
while nothing else moves (0.014, 0.027, 0.054, 0.108, 0.217 ns), and the next step, about 0.43 ns,
spans the whole clock cascade of both comparators (ckb, ck, clkc, precharge, the delay chain's reset);
that Newton solve fails and never recovers. So for this stop the cause read is trap's step control
growing the step on a ramp until one step lands across the switching. Three variants of that deck run
to 8 us by hand (5.7 to 6.0 min each) all passed 3.66 us: (A) CLK as a piecewise-linear copy of the
same waveform with breakpoints every 0.25 ns inside each edge; (B) the comparator with set and reset
made exclusive (each X-node inverter's PMOS source on the other X node, so its output can rise only
when the X nodes differ by more than |Vtp|: the pending item comp_setreset_overlap); (C) both. A stop
moves whenever anything changes, so this does not show that either removes the stops: none of the
five decks was run to its end with either change, and iq was not run, so the effect on the measured
currents is not stated. The comparator change met every comp row at tt, slow_cold and fast_hot on the
comp bench (clkd margin 2.06 / 2.51 / 1.45 ns, update window 6.32 / 8.34 / 4.83 ns, CLKU 10.24 / 13.50 /
7.85 ns; decision about 0.3 ns slower), in a scratch clone; it is not committed (offset sigma and Iq
not rerun). Next: run all five decks and iq at tt to their ends with (A) and with (B).

**Fix (22 Dec 2026, runs R3-A, R3-B, R3-C, R3-E).** The CLK source of the whole-IP stimulus
(benches/ip_stimulus.spice) is now a repeating PWL with a corner every 0.25 ns through each edge
and through the 3 ns after the rising edge's top (R3-E; R3-A had the corners inside the edges only).
It is the same waveform as the pulse it replaces (a 400 ns check of the two sources side by side
differed by less than 1e-13 V), but each corner is a breakpoint, so trap's step restarts small
there and never spans an edge and the clock cascade behind it (the four stops inside a falling
edge) or a comparator's regeneration (the start-up stop 3.3 ns after a rising edge). Runs:
`signoff sim signoff/elbow_rail.toml BENCH --corner C [--at ...] --samples 0 -j 1` in scratch clones
of the commits named with only the change named (extracted array_core, schematic comparators,
eight to eleven such runs sharing the 8 cores); the two sample-4 decks are the signoff-written tt
decks with the mismatch libraries and seed 4, run by hand (the unchanged 1.3 V deck stopped at
3.66042 us again, which confirms it is S4's sample 4). R3-A to C: commit 64e8d35; R3-E: commit
fb04311 (with array_core's shorted dummies dropped, doc/failures/ip_run_time.md).

| deck (the five that stopped in S4, and iq) | unchanged (S4 or by hand) | R3-A: CLK breakpoints | R3-B: exclusive output stage | R3-C: both |
|---|---|---|---|---|
| startup slow_cold | stop 11.1113 us | ran, 5.7 min: startup 2.46 us, vout_err 0.94 mV, ripple 2.78 mV, 0 searches | not run to its end | ran, 5.4 min |
| startup slow_cold, 1 mA | stop 6.66066 us | ran, 5.3 min: 4.90 us | not run to its end | ran, 4.8 min: 4.90 us |
| loadreg slow_cold 1.3 V | stop 5.56056 us | ran, 7.9 min: vout_err 38.6 mV, 7 searches, 143.6 mV ripple | stop 5.26066 us | ran: 38.6 mV |
| loadreg tt sample 4, 1.1 V | stop 11.3606 us | ran, 7.0 min: 12.9 mV, 9 searches, 63.6 mV | not run | ran, 7.5 min: 5.4 mV |
| loadreg tt sample 4, 1.3 V | stop 3.66042 us | ran, 7.0 min: 26.2 mV, 8 searches, 117.4 mV | not run | ran, 7.7 min: 25.7 mV |
| iq tt | ran, 4.1 min: 3.299 uA | ran, 4.6 min: 3.289 uA | stop 1.6116 us | ran, 4.0 min: 3.278 uA |

R3-A then met a stop of the other kind at a crossing of the corners (the startup bench at fs, 27 C,
1.2 V, `make crossings`): 11.8121 us, 2.1 ns after a rising edge, a comparator regenerating; the
deck rerun by hand stopped there again, and with corners added through the 3 ns after the rising
edge's top it ran to its end. R3-E, that stimulus, on the same decks:

| deck | R3-E: corners through the edges and the decision window |
|---|---|
| startup slow_cold | ran, 5.9 min: startup 2.46 us, vout_err 0.94 mV, ripple 2.78 mV, 0 searches |
| startup slow_cold, 1 mA | ran, 6.0 min: 4.90 us |
| loadreg slow_cold 1.3 V | ran, 7.9 min: vout_err 38.6 mV, 7 searches, 143.6 mV |
| loadreg tt sample 4, 1.1 V / 1.3 V | ran, 8.2 / 7.6 min: 13.2 / 26.2 mV, 9 / 8 searches, 66.4 / 117.4 mV |
| loadreg tt nominal, 1.1 V / 1.3 V | ran, 8.4 / 7.7 min: 10.0 / 14.5 mV (S4: 10.0 / 14.5 mV) |
| iq tt | ran, 4.9 min: 3.290 uA |
| startup at the fs crossing (benches/crossings.toml) | ran, 6.0 min: 1.90 us, 0.44 mV, 5.2 mV ripple |

The effect on the currents the rows measure: iq at tt moves by -0.3 % (3.299 uA with the pulse,
3.289 with R3-A, 3.290 with R3-E, the same netlists, every run ending); the load and array currents are set by the same waveforms, and the
figures that come from them (levels, undershoot, recovery) are measured in the sign-off run with
the change. The breakpoints also halve the run time: the steps that failed and were cut by 8 again
and again before each stop (and before the near-stops of the runs that ended) are gone; loadreg took
7 to 8 minutes against 13.6 to 16.0 in S4.

Taken: R3-E (the breakpoints, with the present comparator). The exclusive output stage (each X-node inverter's PMOS source on the other X
node) ends the decks only together with the breakpoints, and alone stops sooner than the present
stage (iq at 1.61 us, loadreg slow_cold 1.3 V at 5.26 us); in a 20-seed comparator bench at tt with
it, seed 5 stopped on "timestep too small" at 1.45 us (node vdd), where the present stage ran 20 of
20 (no offset sigma is given for it). At tt without mismatch it met the comparator's rows (kick shift
0.75 mV, capture margin 2.06 ns, update window 6.32 ns, CLKU 10.24 ns). So the set/reset
overlap stays open (pending comp_setreset_overlap) and the stage is not in the netlist.
