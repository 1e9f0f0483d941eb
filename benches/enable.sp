* enable: EN low and high again under load
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
.param tclk0=10n trst=0.2u ten=0.5u toff=4u tlight=4.5u ton=6u trlow=1 trhigh=2
.include ip_stimulus.spice

* Drop the load from 0.5 mA to 50 uA while EN is low
Viprof iprof 0 pwl(0 0.45 {tlight} 0.45 {tlight+10n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.clkd)
tran 5n 10u 0 2n
wrdata ip.txt v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.clkd)
.endc
.end
