* step: settle at 50 uA, a 50 -> 500 uA step with a 10 ns edge, then the release 500 -> 50 uA;
* 12 us. Placement (DR-6): VOUT must cross VDROOP 20 to 40 ns after a rising CLK edge at every
* corner. A first pass settles to 4.6 us and measures VOUT's mean over the last 1 us; at 450 uA
* into 1 nF VOUT falls 0.45 mV/ns, so the step is placed to make the crossing come 30 ns after the
* rising edge at 5.01 us, and the whole run is made again (the same sample: alterparam keeps the
* mismatch). The post script prints the crossing's phase from the waveform, so the placement is
* checked, not assumed.
* Prints undershoot_mv, recovery_us, release_overshoot_mv, release_recovery_us
* (benches/ipmeas.py step).
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
.param tclk0=10n trst=0.2u ten=0.5u tstep=4.968u trel=8.5u toff=1 ton=2
.include ip_stimulus.spice
Viprof iprof 0 pwl(0 0 {tstep} 0 {tstep+10n} 0.45 {trel} 0.45 {trel+10n} 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
* pass 1: settle, with the step still in the future
tran 5n 4.6u 0 1n
meas tran vmean avg v(vout) from=3.6u to=4.6u
* the crossing comes 5 ns (half the edge) plus (vmean - 0.87 V) / 0.45 mV/ns after the step starts
let tplace = 5.01u + 30n - (5n + (vmean - 0.87) / 4.5e5)
if tplace < 4.65u
  let tplace = 4.65u
end
alterparam tstep = $&tplace
reset
let tplace_us = tplace * 1e6
echo "step_start_us = $&tplace_us"
tran 5n 12u 0 1n
wrdata ip.txt v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
.endc
.end
