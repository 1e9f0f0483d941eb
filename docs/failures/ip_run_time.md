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
(docs/failures/ip_timestep_mismatch.md), which costs some of that gain back. The run time stays
above the plan's 4 minutes for the 18 us loadreg bench; the measured times are in the review table
(DR-9) and the item stays open there.
