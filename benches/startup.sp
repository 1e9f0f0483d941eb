* startup: reset, enable at 1 us, 0.5 mA load, 12 us (Architecture, "Benches")
* Prints VOUT at t = 0, its minimum and peak, startup_us, vout_err_mv, ripple_mv and
* overshoot_mv (post script benches/ipmeas.py startup). iload_ma is the whole load at 0.9 V.
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
.param tclk0=10n trst=0.3u ten=1u iload_ma=0.5 toff=1 ton=2
.include ip_stimulus.spice
Viprof iprof 0 {iload_ma - 0.05}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
tran 5n 12u 0 2n
wrdata ip.txt v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
.endc
.end
