* en_toggle: EN and RST_N pulsed under 1 mA
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
.param tclk0=10n trst=0.2u ten=0.5u toff=8u ton=10u trlow=16u trhigh=16.5u
.include ip_stimulus.spice

* Hold 1 mA throughout
Viprof iprof 0 0.95

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(rst_n) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 5n 24u 0 2n
wrdata ip.txt v(vout) v(en) v(rst_n) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
