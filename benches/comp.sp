* comp: sa_comp alone

* rshunt (1 Tohm on every node, 1 pA at 1 V) keeps single runs from stopping on "timestep too
* small". reltol is 1e-4, tighter than the whole-IP runs' 1e-3, because the offset is read to 0.15 mV.
.option rshunt=1e12 reltol=1e-4 method=gear
.param rs=10k vos=0 dv=0 amp=24m nup=16 ndn=0 tr=100n
.param tper=100n

* Supply through 1 ohm
vsup vddp 0 {vdd}
rsup vddp vdd 1

* Clock, rising at 50 ns + k x 100 ns
vclk clks 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clks clk 50

* EN low for the first edge, so no decision may happen there
ven ens 0 pwl(0 0 100n 0 101n {vdd})
ren ens en 1k

* INP = vramp + vstep, changing at mid-period. vramp: vos-amp until tr, up to vos+amp over nup
* periods, a half step up, then down at the same slope over ndn periods. vstep: -dv, +dv, -dv, +dv
* on edges 1 to 4.
vramp inpr 0 pwl(0 {0.9+vos-amp} {tr} {0.9+vos-amp} {tr+nup*tper} {0.9+vos+amp}
+ {tr+nup*tper+1n} {0.9+vos+amp+amp/nup} {tr+(nup+ndn)*tper+1n} {0.9+vos+amp+amp/nup-2*amp*ndn/nup})
vstep inps inpr pwl(0 {-dv} 200n {-dv} 201n {dv} 300n {dv} 301n {-dv} 400n {-dv} 401n {dv})
rsrc inps inp {rs}
cinp inp 0 1p

* INN as VOUT: 0.9 V through the ESR onto 1 nF
vinn inns 0 0.9
rinn inns inn 0.1
cinn inn 0 1n

xdut clk en inp inn q qb clkd clku vdd 0 sa_comp

* Loads: one sg13g2 input on Q and QB, a few flop clock pins on CLKD and CLKU
cq q 0 3f
cqb qb 0 3f
cclkd clkd 0 10f
cclku clku 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q) v(qb) v(inps) v(clkd) v(clku) v(vddp) i(vsup)

* Every run is in this one deck, so the mismatch sample stays the same (alterparam and reset).

* Find the offset coarsely, 0 ohm, 3 mV a period
alterparam rs=1m
alterparam vos=0
alterparam amp=24m
alterparam nup=16
alterparam ndn=1
alterparam tr=100n
alterparam dv=0
reset
tran 1n 1.75u 0 5n
meas tran vsup1 find v(vddp) at=20n
let vh1 = vsup1/2
meas tran tf1 when v(q)=$&vh1 rise=1 from=100n
meas tran vf1 find v(inps) at=tf1
* the flip came between this input and the one 3 mV below; the coarse ramp flips late by the gate's
* lag (0.15 mV) and up to ~0.5 mV more in the first periods of a run: estimate 1.9 mV below
let vc = vf1 - 0.9 - 1.9m

* Find it finely, 0 ohm, 0.6 mV a period up and back on a grid shifted by 0.3 mV
alterparam vos=$&vc
alterparam amp=2.4m
alterparam nup=8
alterparam ndn=8
reset
tran 1n 1.75u 0 5n
wrdata comp_r0.txt v(clk) v(q) v(inps)
meas tran vsup2 find v(vddp) at=20n
let vh2 = vsup2/2
meas tran tu2 when v(q)=$&vh2 rise=1 from=100n
meas tran vu2 find v(inps) at=tu2
meas tran td2 when v(q)=$&vh2 fall=1 from=tu2
meas tran vd2 find v(inps) at=td2
let vos0 = (vu2 + vd2)/2 - 0.9

* Repeat through 10 kohm in the same window; a kick shift over about 2 mV leaves the window, and
* the run then gives no figure
alterparam rs=10k
alterparam vos=$&vos0
reset
tran 1n 1.75u 0 5n
wrdata comp_r10k.txt v(clk) v(q) v(inps)
meas tran vsup3 find v(vddp) at=20n
let vh3 = vsup3/2
meas tran tu3 when v(q)=$&vh3 rise=1 from=100n
meas tran vu3 find v(inps) at=tu3
meas tran td3 when v(q)=$&vh3 fall=1 from=tu3
meas tran vd3 find v(inps) at=td3
let vos10 = (vu3 + vd3)/2 - 0.9

* Time the decisions at the offset -1, +1, -1, +1 mV, 10 kohm; CLKD, CLKU and the energy
alterparam vos=$&vos10
alterparam dv=1m
alterparam amp=0
alterparam nup=1
alterparam ndn=0
alterparam tr=1u
reset
tran 1n 460n 0 5n
meas tran vsup4 find v(vddp) at=20n
let vh4 = vsup4/2
meas tran tc2 when v(clk)=$&vh4 rise=3
meas tran tc3 when v(clk)=$&vh4 rise=4
meas tran tq4 when v(q)=$&vh4 rise=1 from=tc2
meas tran tqb4 when v(qb)=$&vh4 rise=1 from=tc3
meas tran tkd when v(clkd)=$&vh4 rise=1 from=tc2
meas tran tku when v(clku)=$&vh4 rise=1 from=tc2
meas tran isup avg i(vsup) from=200n to=400n
let tdec_up = (tq4 - tc2)*1e9
let tdec_dn = (tqb4 - tc3)*1e9
let clkd_ns = (tkd - tc2)*1e9
let clku_ns = (tku - tc2)*1e9
let iq_ua = -isup*1e6
print tdec_up tdec_dn clkd_ns clku_ns > comp_timing.txt
let energy_fj = -isup*vsup4*100n*1e15
echo "tdec_up_ns = $&tdec_up"
echo "tdec_dn_ns = $&tdec_dn"
echo "clkd_ns = $&clkd_ns"
echo "clku_ns = $&clku_ns"
echo "energy_fj = $&energy_fj"
echo "iq_ua = $&iq_ua"
.endc
.end
