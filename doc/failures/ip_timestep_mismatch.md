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

**What did not fix it** (failing decks cut short and run by hand): method=trap (one of four long
runs still stopped, at a rising edge), gear with maxord 1, itl4 = 100, a longer d_cosim delay (1 ns
instead of 0.3 ns: the stop stayed at the same time, so the controller's events are not its cause),
slower adc_bridge edges (100 ps: the stop moved to an earlier CLK edge). A smaller maximum step only
moved the stop (the collapsed step scaled with it: 6.25e-22 s at a 0.5 ns maximum step).

**Cause.** The IP's CLK node had no wire load: 50 ohm of source resistance into the gates of the two
comparators' first clock inverters (a few fF), a time constant under a picosecond, at the very
breakpoint where the PULSE edge starts. The step sequence right after that breakpoint failed at
random edges, depending on the run's own history.

**Fix.** The CLK line inside the IP now carries its estimated wire capacitance (20 fF for about
100 um of Metal2 to both comparators, spice/elbow_rail.spice), as every other line already did. The
three decks that had stopped (at 0.91, 3.06 and 4.26 us) ran through with it, but the next whole
sign-off run (trap, reltol 1e-3, 5 ns maximum step, commit 0ca9b10) still stopped in 8 of 28
whole-IP runs (startup at tt and fast_hot, step at tt and fast_hot, four loadreg runs), each just
after a CLK edge. The whole-IP runs use
trapezoidal integration at reltol 1e-3 (`[spice] options` in signoff/elbow_rail.toml) with a
maximum internal step of 1 ns (`tran 5n T 0 1n` in each whole-IP deck): the seven decks of that run
that had stopped, run by hand with these settings, all ran to their end (3.8 to 6.1 min each, 8 to 11
runs sharing 8 cores). Gear with looser tolerances (reltol 5e-3, vntol 50 uV, abstol 10 pA) passed two
of them and stopped in three others, and is not used; the comparator bench keeps gear at reltol 1e-4 in its own deck
(it reads offsets to 0.15 mV and ran clean), and the array bench its own gear options. Whether every
sample and corner runs is shown by the sign-off run itself: a run that stops gives no figure and its
row fails.

**Later (Design review, R-3).** The stops that remained with the 1 ns maximum step (5 of 28 runs of
S3) are a different failure: one Newton failure at a high-gain point (a comparator regenerating
from a sub-millivolt input, or CLK crossing the first clock inverters) that no smaller step
recovers from. Runs and findings: doc/failures/ip_timestep_newton.md.
