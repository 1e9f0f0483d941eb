# Controller: bracketing the load after a release search did not settle the light-load cycle (round 4, open)

**Seen** (model, `python3 model/run.py loadreg --phases 10` with `-P` options, 7 corner/VIN cases;
step and startup records beside it): round 3 misses loadreg at VIN 1.3 V (worst level 57 / 37 / 53 mV
at slow_cold / tt / fast_hot) and at tt 1.2 V (34.5 mV). The cycle: a droop jump of 64 lands at
about twice the load's code, three periods above VREF start a release, the cuts halve the code every
period to 0 while the release's charge still holds VOUT above VREF, the give-back of
2^(msb(entry) - 3) is a few codes, VOUT falls through VDROOP and the 64 jump starts it again.

**Tried** (RTL parameters, all kept in rtl/elbow_rail_ctrl.sv, default off):
- BISECT: after the cuts the load lies between the code and the entry code cen. UP back goes to the
  middle (then TRACK, or a SAR from a quarter of the span, BS_SAR = 2); DROOP in DOWN, in that SAR,
  or in TRACK before VOUT was back above VREF goes back to cen and lands by half the span, not S0.
  Alone: worst level 23 to 27 mV at VIN 1.1 V (round 3: 14 to 18) and 47 to 71 mV at 1.3 V. After the
  middle the SAR read VOUT's sign, which lags the current by the 1 nF's recovery, and overran.
- DN_BACK: the wait between cuts doubles after each cut (1, 2, 4, 8 periods). Worse (up to 143 mV):
  when the load fell during the search VOUT kept rising while the cuts waited.
- A release threshold of 2 periods above VREF (N_DN = 2, ND_CAP = 0) with the upward gain rise
  (G_MAX = 1, N_RUN = 3) and a start-up landing at a quarter of the code (BOOT_Q): the best loadreg
  of the round, worst level 15 / 21 / 17 / 17 / 18 / 14 / 19 mV (slow_cold 1.1, 1.3, tt 1.1, 1.2,
  1.3, fast_hot 1.1, 1.3; KICK = 2), but at 1 mA a two-period track swing then starts a quarter cut
  (250 uA) and the loop cycles: start-up at 1 mA slow_cold 1.1 V never settles, step recovery
  unsettled at tt 1.2 V and fast_hot 1.3 V, undershoot up to 162 mV.
- The same two-period threshold only below code 2^LO_LOG2 (N_LO = 2): with LO_LOG2 = 6 the 500 uA
  code at 1.2 and 1.3 V is below 64 and the step's 500 uA cycles (13 to 16 searches); with
  LO_LOG2 = 4 plus BISECT and BOOT_Q: worst level 24 / 55 / 24 / 37 / 33 / 21 / 44 mV, step recovery
  2.91 / 1.79 / 4.96 us at the three row cases (round 3: 4.40 / 1.96 / not settled), start-up
  within 6 us. It loses the three VIN 1.1 V cases that round 3 meets.

**Cause.** Which period a search starts in decides the level (the worst level moves by 20 to 50 mV
with one-step parameter changes), and each rule that shortened the release at light load made
the heavy-load track swing start a release. Only two thresholds (VREF, VDROOP) are sensed: a
falling VOUT above VREF and a rising one look the same.

**Fix:** not found. The defaults stay round 3's rules (every option off reproduces its records
exactly). Next: a release threshold and first cut scaled by the code (an eighth at heavy load, a
two-period trigger only where the 500 uA code cannot reach), judged on loadreg, step and startup
together; or a slope sense (a third comparator level above VREF).
