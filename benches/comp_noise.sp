* comp_noise: noise estimate of sa_comp

* KLU breaks .noise, so the Sparse solver is selected.
.option sparse
.param xdrop=0.175 vtp=0.35

* The cell itself with balanced inputs, for the integration time
vsup vddp 0 {vdd}
rsup vddp vdd 1
vclk clks 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clks clk 50
ven ens 0 pwl(0 0 100n 0 101n {vdd})
ren ens en 1k
vinp inps 0 0.9
rinp inps inp 10k
cinp inp 0 1p
vinn inn 0 0.9
xdut clk en inp inn q qb clkd clku vdd 0 sa_comp

* Loads as in the comp bench
cq q 0 3f
cqb qb 0 3f
cclkd clkd 0 10f
cclku clku 0 10f

* The integration path at its DC bias, at the cell's sizes (the P cross pair and precharge devices
* are off in this phase and left out)
vdd2 vdd2 0 {vdd}

* VREF pin through 10 kohm with 1 pF
vnin nin 0 dc 0.9 ac 1
rnsrc nin pin 10k
cnsrc pin 0 1p

* VOUT on its 1 nF, a short for noise
vnout pout 0 0.9

* Input RCs, tail, pair and N cross pair as cascodes
xnrp pin gp 0 rppd w=0.5u l=19u m=1 b=0
xnrn pout gn 0 rppd w=0.5u l=19u m=1 b=0
xncp gp 0 cap_cmim w=18.3u l=18.3u m=1
xncn gn 0 cap_cmim w=18.3u l=18.3u m=1
xnm1 ntail vdd2 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1
xnm2 ndp gp ntail 0 sg13_lv_nmos w=2.5u l=0.6u ng=1 m=1
xnm3 ndn gn ntail 0 sg13_lv_nmos w=2.5u l=0.6u ng=1 m=1
xnm4 nxp vdd2 ndp 0 sg13_lv_nmos w=1u l=0.4u ng=1 m=1
xnm5 nxn vdd2 ndn 0 sg13_lv_nmos w=1u l=0.4u ng=1 m=1

* X nodes held halfway through their fall; the meters carry the drain currents
vxp nxp nxpm 0
vxn nxn nxnm 0
vxb nxpm 0 {vdd - xdrop}
vxb2 nxnm 0 {vdd - xdrop}

* Differential drain current in volts (1 V per uA), noiseless
bout nout 0 v = 1e6 * (i(vxn) - i(vxp))
rout nout 0 1meg

.control
set num_threads=1
* Measure the integration time of edges 2 to 4, up to xp at VDD - |Vtp| (0.35 V)
tran 0.02n 460n 0 0.05n
meas tran vs find v(vddp) at=20n
let vh = vs / 2
let vx = vs - 0.35
meas tran tc2 when v(xdut.clkc)=$&vh rise=2
meas tran tx2 when v(xdut.xp)=$&vx fall=1 from=tc2
meas tran tc3 when v(xdut.clkc)=$&vh rise=3
meas tran tx3 when v(xdut.xp)=$&vx fall=1 from=tc3
meas tran tc4 when v(xdut.clkc)=$&vh rise=4
meas tran tx4 when v(xdut.xp)=$&vx fall=1 from=tc4
let tint = ((tx2 - tc2) + (tx3 - tc3) + (tx4 - tc4)) / 3
let t_int_ns = tint * 1e9
let fenbw = 1 / (2 * tint)
let f_enbw_mhz = fenbw / 1e6
echo "t_int_ns = $&t_int_ns"
echo "f_enbw_mhz = $&f_enbw_mhz"
* Keep f_enbw as a variable, because the next analyses start plots of their own
set fb = $&fenbw

* Measure the pair's gm at 1 kHz (uS). The noise is referred to the input by this low-frequency gm,
* not by the gain at each frequency, because the input is quasi-static against the integration time.
op
ac lin 1 1k 1k
let gm_us = abs(v(nout))
echo "gm_us = $&gm_us"
set gmv = $&gm_us

* Integrate the output noise to f_enbw from 1 kHz, then from 1 MHz; ngspice's totals are rms
noise v(nout) vnin dec 50 1k $fb
setplot noise2
let vn_in_uv = onoise_total / $gmv * 1e6
echo "vn_in_uv = $&vn_in_uv"
noise v(nout) vnin dec 50 1meg $fb
setplot noise4
let vn_white_uv = onoise_total / $gmv * 1e6
echo "vn_white_uv = $&vn_white_uv"
.endc
.end
