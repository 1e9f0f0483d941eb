* step: settle at 50 uA, a 50 -> 500 uA step with a 10 ns edge, then the release 500 -> 50 uA;
* 12 us. Placement (DR-6, R-6): VOUT must cross VDROOP 20 to 40 ns after a rising CLK edge at every
* corner. A first pass runs with the step still in the future, to 5.05 us, and reads VOUT at the
* target instant t_x = 30 ns after the rising edge at 5.01 us (CLK at half swing 5.0105 us). The
* step is then placed so that the extra fall it causes by t_x equals V0(t_x) - 0.87 V, where V0 is
* the first pass's VOUT (the limit cycle's own phase included, which a mean would miss): a 450 uA
* ramp over the 10 ns edge into 1 nF drops VOUT by a tau^2 / (2 Te) over the edge (a = 0.45 mV/ns,
* Te = 10 ns) and by a (tau - Te/2) after it. The whole run is made again (the same sample:
* alterparam keeps the mismatch). The post script prints the crossing's phase from the waveform, so
* the placement is checked, not assumed.
* Prints undershoot_mv, recovery_us, release_overshoot_mv, release_recovery_us,
* droop_cross_phase_ns (benches/ipmeas.py step).
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
* tstep's value here lies past the first pass (5.05 us); the second pass takes the placed one
.param tclk0=10n trst=0.2u ten=0.5u tstep=6u trel=8.5u toff=1 ton=2
.include ip_stimulus.spice
Viprof iprof 0 pwl(0 0 {tstep} 0 {tstep+10n} 0.45 {trel} 0.45 {trel+10n} 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
* pass 1: settle, with the step still in the future, up to just past the target instant
tran 5n 5.05u 0 2n
meas tran v0 find v(vout) at=5.0405u
let dv = v0 - 0.87
if dv < 0
  let dv = 0
end
* extra fall needed by t_x: dv = a tau^2 / (2 Te) within the edge (dv <= a Te / 2 = 2.25 mV)
if dv <= 2.25m
  let tau = sqrt(2 * 10n * dv / 4.5e5)
else
  let tau = 5n + dv / 4.5e5
end
let tplace = 5.0405u - tau
if tplace < 4.65u
  let tplace = 4.65u
end
alterparam tstep = $&tplace
reset
let tplace_us = tplace * 1e6
echo "step_start_us = $&tplace_us"
tran 5n 12u 0 2n
wrdata ip.txt v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
.endc
.end
