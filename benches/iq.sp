* iq: ground current of the whole IP at 50 uA
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
.param tclk0=10n trst=0.2u ten=0.5u toff=1 ton=2 trlow=1 trhigh=2
.include ip_stimulus.spice

* No extra sink: the 18 kohm alone
Viprof iprof 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vvss) i(vvin)
tran 5n 10u 0 2n
wrdata ip.txt v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vvss) i(vvin)
.endc
.end
