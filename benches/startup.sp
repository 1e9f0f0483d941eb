* startup: the whole IP from reset
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
.param tclk0=10n trst=0.3u ten=1u iload_ma=0.5 toff=1 ton=2 trlow=1 trhigh=2
.include ip_stimulus.spice

* Sink the load beyond the 18 kohm's 50 uA; iload_ma is the whole load at 0.9 V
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
