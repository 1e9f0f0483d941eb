# sa_comp: "timestep too small" at fast_hot

**Seen** (`signoff sim signoff/elbow_rail.toml comp --corner fast_hot`, schematic, before the local
decoupling capacitor): run 2 of the deck stopped at 1.35063 us, "trouble with node vdd", during a
decision with the input 0.2 mV from the offset; no figures.

**Cause.** Numerical: the same deck passed with `.option rshunt=1e12`, with a 1 ns maximum step, or
with a 37 fF capacitor on VDD inside the cell. The circuit itself resolved normally up to the failure.

**Fix.** A local VIN decoupling capacitor in the cell (cmim 10 x 10 um, 0.15 pF), which a layout
would carry anyway; fast_hot then ran through. That only moved the solver off its bad point: in the
next 20-sample run 1 of 20 samples stopped the same way (at 451 ns). The deck now sets
`.option rshunt=1e12` (1 pA at 1 V on each node); with it the three corners and 20 of 20 samples ran.
