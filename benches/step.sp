* step: settle at 50 uA, a 50 -> 500 uA step with a 10 ns edge, then the release 500 -> 50 uA;
* 12 us. The step starts 42 ns before a rising CLK edge: at 0.45 mV/ns VOUT falls the 30 mV to
* VDROOP about 72 ns after the step starts, so it crosses VDROOP about 30 ns after that edge
* (20 to 40 ns, DR-6); the post script prints the crossing's phase so that placement is checked.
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
tran 5n 12u
wrdata ip.txt v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
.endc
.end
