* loadreg: settled load walk of the whole IP
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
.param tclk0=10n trst=0.2u ten=0.5u toff=1 ton=2 trlow=1 trhigh=2
.include ip_stimulus.spice

* Walk the extra sink in mA (the 18 kohm carries the first 0.05 mA): start-up into 50 uA for 6 us,
* then 1 mA, 500 uA, 100 uA and 50 uA, 4 us each, 10 ns edges
Viprof iprof 0 pwl(0 0  6u 0  6.01u 0.95  10u 0.95  10.01u 0.45  14u 0.45  14.01u 0.05
+ 18u 0.05  18.01u 0  22u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
tran 5n 22u 0 2n
wrdata ip.txt v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
.endc
.end
