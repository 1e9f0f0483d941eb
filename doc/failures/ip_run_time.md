# Whole-IP transient runs take longer than the plan's 4 minutes

**Seen.** The first whole-IP run (startup bench at tt, 12 us, `signoff sim signoff/elbow_rail.toml
startup --corner tt`, with a second run in parallel and the machine otherwise loaded) took 12 min 21 s
of wall time. A 1 us slice of the same deck, run by hand, took 46 s.

**Cause.** ngspice's rusage on the 1 us slice: 89 % of the time is the device load (PSP evaluations),
about 4.5 Newton iterations per time point. The 255 array units and 69 dummies are about three
quarters of all MOS instances and are evaluated at every iteration, although they seldom switch.
The comparators set the time step: without them the slice takes about 400 time points per us (the
maximum step), with them about 1,400 accepted and 500 rejected (their regenerative nodes and slow
delay-chain edges). `.option bypass=1` changed nothing (the OSDI devices are evaluated anyway);
reltol 1e-3 instead of 1e-4 saved about 10 %; method=trap about 25 % (not taken: gear is the
choice that keeps SG13G2 runs from stopping on "timestep too small").

**Fix, so far.** The decks' output step went from 0.5 ns to 5 ns, so the maximum internal step is no
longer the binding limit (about 20 % fewer points); `rshunt=1e12` on every run. Later the maximum
step was set back to 1 ns (`tran 5n T 0 1n`) to keep runs from stopping on "timestep too small"
(doc/failures/ip_timestep_mismatch.md), which costs some of that gain back. The run time stays
above the plan's 4 minutes for the 18 us loadreg bench; the measured times are in the design review table
(doc/design_review.rst, DR-9) and the item stays open there.

**Run S4 (commit ceba419): the runs took about twice as long again.** Each whole-IP run's minutes,
from its run.sp to its last run.log write, eight runs sharing the 8 cores: loadreg 13.6 to 16.0
(S3: about 6), step 12.9 to 13.5, startup 9.9 to 11.3, iq 7.8, enable 5.8 to 7.2; 329
core-minutes of simulation in all (loadreg 209) against the plan's 180. Two causes are known, neither measured
apart from the other: the extracted array_core (413 transistors with the drivers' fingers split,
128 wiring capacitors; the enable bench at tt took 430 s against 382 s on the schematic, +12 %), and
the bracket search, which still searches in steady state (Design review, R-1): every search moves
the large bits, whose gate lines and units then switch. Tried: `set xtrtol=7` (ngspice otherwise
lowers trtol from 7 to 1 in any deck with XSPICE devices): the S4 startup deck at tt took 7.9 min
against 10.2 (hand run beside eight others), with ripple 6.29 mV against 5.35 and start-up 2.81 us
against 2.67: a fifth of the time for a visible change in the figures, so not taken. Open: the
searches of R-1 are the first thing to remove (pending ci_time then; met in run S5, below).

**22 Dec 2026: the CLK breakpoints halve the runs; the shorted dummies go.** With CLK written as a
PWL with breakpoints inside each edge (the R-3 fix, doc/failures/ip_timestep_newton.md), the hand
runs of the sign-off decks took 4.1 to 7.9 minutes (loadreg 7.0 to 7.9, startup 5.3 to 5.7, step at
fast_hot 6.6, iq 4.6), against 13.6 to 16.0 minutes for loadreg in S4: the steps that failed Newton
and were cut again and again on the clock edges are gone (eight to ten runs sharing the 8 cores;
runs R3-A). Then the extracted array's devices, measured on the iq deck at tt by hand (one comparator
netlist, three copies of the deck run side by side, with eight other runs on the machine):

| array_core netlist | transistors in it | run | iq |
|---|---|---|---|
| Magic's extraction | 413 | 237 s | 3.2781 uA |
| less the 69 dummies whose four terminals are one net | 344 | 207 s | 3.2799 uA |
| parallel units of a bit merged into one device with m = N | 73 | 83 s | 3.2801 uA |

With the breakpoints the maximum step matters less than before (the same deck with a 1, 2 and 5 ns
maximum step: 243, 220 and 218 s); it was left at 1 ns at first and set to 2 ns later (below).

Taken: the second row. A dummy with its four terminals on one net carries nothing in any analysis,
so dropping it changes no figure (iq moved by 0.05 %, the numerical noise of a different matrix);
layout/pex_drop_shorted.py writes that netlist from Magic's (make pex) and signoff/elbow_rail.toml
gives it as array_core's extracted netlist. Not taken: the merged units. Without mismatch they are
the same circuit, but the kit draws a unit's width and length error (4 nm and 2 nm sigma) once per
instance and does not scale it by m, so a merged bit would carry one unit's width error on all its
units: about 0.4 % of the MSB's current at sigma, which the 128 separate units average down to
0.035 %, and the dnl and regulation_mismatch samples would be wrong.

**The maximum step back to 2 ns.** The 1 ns maximum step was set against stops at the clock edges
(doc/failures/ip_timestep_mismatch.md); the CLK breakpoints now bound the step through each edge
and the decision window, so between them the step is set by the circuit. With `tran 5n T 0 2n` in
the five whole-IP decks (hand runs T, commit dcbc24f with that change, five runs sharing the
machine) against the sign-off run CI1 at 1 ns (commit dcbc24f, eight runs and the flow sharing it):
loadreg tt 1.3 V 386 s against 452 s, vout_err 14.506 against 14.492 mV, ripple 56.53 against
56.51 mV, 7 searches both; startup slow_cold 275 against 315 s (2.4645 against 2.4646 us, vout_err
0.940 against 0.939 mV), into 1 mA 264 against 269 s (4.905 us both); step slow_cold 386 against 397 s,
undershoot 134.13 against 134.14 mV, recovery 1.985 us both; iq at tt 220 against 229 s, 3.2944
against 3.2899 uA (+0.14 %). The run times are taken under different loads, so the gain is read as
5 to 15 %; the figures move in their fourth digit. Taken; what it does to the whole run is in the
design review table (doc/design_review.rst, CI time).

**23 Dec 2026: the settled walk and the model bench take CI past its budget.** Run S6 (`.ci/run`
on a fresh clone of commit 771f9bd, nothing else on the machine) took 30.7 minutes and about 212
core-minutes of simulation (run folders, from each run.sp or command to its last log write, a
command's own runs counted once; the flow's 7.0 minutes not counted): loadreg 128.3 (16 runs of
the 22 us walk, 7.4 to 9.1 minutes each), startup 18.0, the model bench 17.6 (three transistor
steps with their array and comparator runs), step 15.1, enable 10.5, the two array benches 13.3,
iq 3.5, the rest 5.7. Against S5 the walk grew from 18 to 22 us (R-23) and the model bench is new.

Tried, each measured by hand before CI:
- The drivers' parallel fingers merged into one instance with m = N (layout/pex_drop_shorted.py):
  Magic writes each finger of a driver as its own transistor, 89 of them for 8 bits. A finger
  merged keeps the same nets, width and length, with the mean of the fingers' diffusion areas and
  perimeters on each net; the 255 units touch VOUT and stay one instance each, so every unit
  keeps its own mismatch draw. array_core goes from 344 instances to 291. The iq deck at tt, the
  two netlists run side by side with six other runs on the machine: 161 s against 185 s (13 %
  less), iq_ua 3.2918 against 3.2847 uA (+0.2 %).
- `make check` ran the two configurations side by side (the drawn array's 60 short runs filling
  the cores that the whole-IP runs leave), each into its own log, printed in order at the end.

Run S7 (`.ci/run` on a fresh clone of commit 936472a, with both) took 26.0 minutes and 181.7
core-minutes: the merged fingers took loadreg from 128.3 to 105.7 core-minutes (5.97 to 7.32
minutes a run), step from 15.1 to 11.5 and the model bench from 17.6 to 13.4. But the array_core
configuration's 60 runs, sharing the cores with eight whole-IP runs, took 13.7 core-minutes of
wall time against 7.5 when they ran alone: on oversubscribed cores the run folders count the
waiting too. Kept: the merged fingers. Not kept: the configurations side by side (about a minute
of wall time for 6 more counted core-minutes); `make check` runs them one after the other again.

Run S8 (`.ci/run` on a fresh clone of commit bbda2ef: the merged fingers, the configurations one
after the other) took 24.0 minutes and 156.8 core-minutes (loadreg 94.6, 5.5 to 6.2 minutes a
run), within the plan's 30 minutes and 180 core-minutes (Design review, CI time).
