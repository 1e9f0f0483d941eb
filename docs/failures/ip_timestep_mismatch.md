# Mismatch runs of loadreg stopped on "timestep too small"

**Seen.** `signoff sim signoff/elbow_rail.toml loadreg --corner tt` (schematic, first integrated
controller): 3 of the 10 mismatch runs (samples 5 at VIN 1.1 V; 1 and one more at 1.3 V) stopped with
"doAnalyses: TRAN: Timestep too small; time = 3.2603e-06, timestep = 6.25e-21: cause unrecorded".
The run options were method=gear reltol=1e-4 rshunt=1e12.

**Cause, as far as seen.** The stop comes 0.3 ns into a falling CLK edge (3.26 us), while the
comparators' clocks fall; the step collapses to 1e-20 s, so no step size converges: a convergence
failure at a sharp internal edge, not a slow node. The same deck cut to 3.5 us and run by hand failed
the same way with gear at reltol 1e-4 (also with gmin 1e-15), and passed with method=trap and with
gear at reltol 1e-3.

**Fix.** The whole-IP runs use gear at reltol 1e-3, ngspice's default (`[spice] options` in
signoff/elbow_rail.toml); the comparator bench, which reads offsets to 0.15 mV, keeps reltol 1e-4 in
its own deck. Whether every sample and corner now runs is shown by the sign-off run itself: a run that
stops gives no figure and its row fails.
