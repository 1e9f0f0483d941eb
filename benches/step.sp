* step: 50 to 500 uA load step of the whole IP
.include ../spice/ctrl_cosim.spice
.include ../spice/elbow_rail.spice
* tstep lies past the first pass; the second pass takes the placed value. tedge is the rising CLK
* edge the step is placed after (5.01 us; a later edge meets another state of the limit cycle).
* tphase is the VDROOP crossing's target after that edge (30 ns; the phase sweep sets 0 to 90 ns).
.param tclk0=10n trst=0.2u ten=0.5u tstep=20u toff=1 ton=2 trlow=1 trhigh=2 tedge=5.01u tphase=30n
.include ip_stimulus.spice

* Step the extra sink by 0.45 mA with a 10 ns edge
Viprof iprof 0 pwl(0 0 {tstep} 0 {tstep+10n} 0.45)

* The placement's edge and target phase, for the control block
Vted ted 0 {tedge}
Rted ted 0 1k
Vtph tph 0 {tphase}
Rtph tph 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)

* Read the placement's edge and phase from their sources
let ted0 = @vted[dc]
let tph0 = @vtph[dc]
let tfirst = ted0 + 0.14u
let tlast = ted0 + 5.1u

* Settle without the step, and read VOUT at the target instant t_x, tphase after the rising CLK
* edge at tedge. VOUT itself is read, not a mean, so the limit cycle's phase is included (R-6).
tran 5n $&tfirst 0 2n
let tx = ted0 + 0.5n + tph0
meas tran v0 find v(vout) at=$&tx

* Place the step so that the fall it adds by t_x is V0(t_x) - 0.87 V: a 0.45 mV/ns ramp over the
* 10 ns edge falls a tau^2 / (2 Te) inside the edge (at most 2.25 mV) and a (tau - Te/2) after it
let dv = v0 - 0.87
if dv < 0
  let dv = 0
end
if dv <= 2.25m
  let tau = sqrt(2 * 10n * dv / 4.5e5)
else
  let tau = 5n + dv / 4.5e5
end
let tplace = tx - tau
if tplace < ted0 - 0.36u
  let tplace = ted0 - 0.36u
end

* Run again with the step placed; alterparam and reset keep the mismatch sample
alterparam tstep = $&tplace
reset
let tplace_us = tplace * 1e6
echo "step_start_us = $&tplace_us"
tran 5n $&tlast 0 2n
wrdata ip.txt v(vout) v(en) v(iprof) v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.up) v(xdut.droop)
.endc
.end
