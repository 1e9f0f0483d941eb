# sa_comp: offset sigma 9.1 mV with the first latch sizing

**Seen** (`signoff sim signoff/elbow_rail.toml comp --corner tt --samples 20`, schematic, tail 0.5u/0.5u,
N cross pair 0.5u/0.2u): offset sigma 9.1 mV over the 17 samples that ran (plan: near 5 mV).

**Cause.** A 10 mV shift on one N cross-pair gate (a stand-in for its threshold mismatch, nominal
models, 0 ohm ramp) moved the input offset by 6 mV: the pair ahead of the latch gains only ~1.7
before the N cross pair fires, and that pair (WL 0.1 um2, sigma 17 mV as a pair) dominated. The same
shift on the P cross pair or a precharge device moved it by less than the 2 mV ramp step.

**Fix.** Tail 0.3u/1u (lower current, higher gm/I: the same shift moves the offset by 4 mV, x0.4) and
N cross pair 1u/0.4u (WL 0.4 um2). Offset sigma 4.7 mV over 20 of 20 samples at tt; tdec at
slow_cold went from 1.6 to 2.3 ns (1 mV), and CLKD's long PMOS went from 5 to 6 um to keep >= 1.7 ns
of capture margin at fast_hot. A tail of 0.15u/2u gave x0.2 but a 4.2 ns decision at slow_cold.
