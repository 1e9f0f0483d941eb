* loadreg: start-up at 50 uA, then 50u, 250u, 1m, 500u, 100u, 50u, 2.5 us each, walking up
* and back down (DR-3); 18 us. Each level's mean over the last half of the level (post script
* benches/ipmeas.py loadreg), vout_err_mv the worst level.
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
.param tclk0=10n trst=0.2u ten=0.5u toff=1 ton=2
.include ip_stimulus.spice
* Extra sink in mA (the 18 kohm carries the first 0.05 mA); 10 ns edges.
Viprof iprof 0 pwl(0 0  3u 0  5.5u 0  5.51u 0.2  8u 0.2  8.01u 0.95  10.5u 0.95  10.51u 0.45
+ 13u 0.45  13.01u 0.05  15.5u 0.05  15.51u 0  18u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
tran 5n 18u 0 2n
wrdata ip.txt v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
.endc
.end
