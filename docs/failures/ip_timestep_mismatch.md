# Whole-IP runs stopped on "timestep too small"

**Seen.** `signoff sim signoff/elbow_rail.toml loadreg --corner tt` (schematic, first integrated
controller): 3 of the 10 mismatch runs (samples 5 at VIN 1.1 V; 1 and one more at 1.3 V) stopped with
"doAnalyses: TRAN: Timestep too small; time = 3.2603e-06, timestep = 6.25e-21: cause unrecorded".
The run options were method=gear reltol=1e-4 rshunt=1e12.

**Cause, as far as seen.** The stop comes 0.3 ns into a falling CLK edge (3.26 us), while the
comparators' clocks fall; the step collapses to 1e-20 s, so no step size converges: a convergence
failure at a sharp internal edge, not a slow node. The same deck cut to 3.5 us and run by hand failed
the same way with gear at reltol 1e-4 (also with gmin 1e-15), and passed with method=trap and with
gear at reltol 1e-3.

**First fix, not enough.** Gear at reltol 1e-3. The next whole sign-off run (`signoff run
signoff/elbow_rail.toml`, schematic, 21 min) stopped the same way in 12 runs, at tt and other corners:
startup (4.96049 us), step (6.36049 us), iq (5.56049 us), 6 of 10 loadreg mismatch runs. Every stop
is 0.3 to 0.5 ns into a falling CLK edge, while CLK crosses the comparators' first inverters; UP and
DROOP are steady there (no event on the controller's inputs), and no device is named.

**Fix.** The startup run at tt cut to 5.1 us and run by hand stopped with gear (and gear at maxord 1
did not pass that point either) and ran through with method=trap. The whole-IP runs now use
trap at reltol 1e-3 (`[spice] options` in signoff/elbow_rail.toml); the comparator bench, which reads
offsets to 0.15 mV and ran clean, keeps gear at reltol 1e-4 in its own deck; the array bench keeps its
own gear options. Whether every sample and corner now runs is shown by the sign-off run itself: a run
that stops gives no figure and its row fails.
