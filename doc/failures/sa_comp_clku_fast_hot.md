# sa_comp: CLKU - CLKD 3.2 ns at fast_hot

**Seen** (scratch bench, long PMOS 0.15u/8u in both slow stages): CLKD/CLKU 3.9/7.1 ns at fast_hot
(difference 3.2 ns, needs >= 4), 6.7/12.9 ns at slow_cold.

**Cause.** The slow stage's delay spreads ~1.9x between slow_cold and fast_hot (PMOS current and the
next stage's threshold both move); with CLKD as long as it was, the difference had no room.

**Fix.** CLKD's long PMOS 5 um (CLKD 4.3 ns at slow_cold, still 2.7 ns after the 1 mV decision) and
CLKU's 11 um: CLKU - CLKD 4.9 ns at fast_hot, CLKU 12.7 ns at slow_cold (<= 16).
(After the offset fix slowed the decision, CLKD's long PMOS became 6 um: CLKD 5.2 ns and CLKU 13.5 ns
at slow_cold, CLKU - CLKD 4.8 ns at fast_hot.)
