# sa_comp bench: the fine ramp window missed the flip in 7 of 20 mismatch samples

**Seen** (`signoff sim ... comp --corner tt --samples 20`, first bench version): 7 runs failed, the
fine 10 kohm ramp (estimate +-2 mV) flipped only one way or not at all.

**Cause.** The coarse ramp ran with the 10 kohm source at 3 mV a period: the 10 kohm + 1 pF + internal
RC network lags such a ramp by ~0.6 mV, and the first decisions of a run sit in a start-up transient.
The estimate (flip less half a step) was then up to ~2.1 mV off, outside the +-2 mV window.

**Fix.** Coarse and first fine ramp with the 0 ohm source, then the 10 kohm fine ramp in a window
around the 0 ohm offset: a kick shift above ~2 mV (the row's limit) would leave that window, and the
run fails rather than print a figure. A second 20-sample run still missed 2 windows: the coarse ramp
flips up to ~0.5 mV late in the first periods of a run. Final: estimate = coarse flip - 1.9 mV,
window +-2.4 mV at 0.6 mV a period, the down ramp on a grid shifted by half a step (0.15 mV
resolution). 20 of 20 samples then gave figures.
