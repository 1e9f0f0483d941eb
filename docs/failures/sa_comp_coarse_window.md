# sa_comp bench: the fine ramp window missed the flip in 7 of 20 mismatch samples

**Seen** (`signoff sim ... comp --corner tt --samples 20`, first bench version): 7 runs failed, the
fine 10 kohm ramp (estimate +-2 mV) flipped only one way or not at all.

**Cause.** The coarse ramp ran with the 10 kohm source at 3 mV a period: the 10 kohm + 1 pF + internal
RC network lags such a ramp by ~0.6 mV, and the first decisions of a run sit in a start-up transient.
The estimate (flip less half a step) was then up to ~2.1 mV off, outside the +-2 mV window.

**Fix.** Coarse and first fine ramp with the 0 ohm source (lag 0.15 mV, subtracted), then the 10 kohm
fine ramp in a window around the 0 ohm offset: a kick shift above 2 mV (the row's limit) would leave
that window, and the run fails rather than print a figure. The down ramp is shifted by half a step
against the up ramp, so the two flips average to 0.125 mV resolution.
