# Controller: interpolating the load's code from the window crossings made the loop chaotic

**Tried** (model only, round 3, `python3 model/run.py loadreg` over the seven corner/VIN cases):
after a droop jump, hold the code and count the samples n2 that VOUT takes to rise through the
30 mV window (0.87 to 0.9 V); with n1, the samples it took to fall through it at the code ca
before, the load's code is L = ca + (cb - ca) n2 / (n1 + n2) (the LSB and C cancel). A release
search ended the same way (hold after the cuts, count the fall, jump, count the rise). Added on
top: a kick below L for a period to take back the last period's overshoot, a span that halves
after each interpolation (a successive approximation), and a re-raise that doubles.

**Seen.** The counts are whole periods. With a 32 to 64 code jump VOUT crosses the window in
0 or 1 samples, so n2 / (n1 + n2) is known only to about a third, and L was off by 5 to 15 codes.
The overshoot of the jump's last period (up to 100 mV at LSB 17 uA) then started a release
search from a code near the load, which dived and started the next jump. The worst loadreg level
over the cases swung between 20 and 300 mV with one-step changes of any parameter (64 settings
tried): no setting was better everywhere than the simpler rules kept.

**Cause.** The comparators give one bit at 10 MHz; a 30 mV window crossed in under two periods
carries no usable slope. The interpolation needs both crossings slow (jumps within about 10
codes of the load), which the 450 uA step at the smallest LSB (6.3 uA, 71 codes) rules out.

**Kept instead:** round 2's rules with the two changes in docs/controller.md (give-back sized by
the release's entry code, DROOP in DOWN jumps at once). The interpolating RTL is not committed.
