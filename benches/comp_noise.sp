* comp_noise: input-referred noise of sa_comp, estimated with .noise at a bias that stands for the
* StrongARM's integration phase (ngspice has no periodic noise analysis).
*
* Reasoning (doc/blocks/sa_comp.md, "Noise"):
*   During integration the tail is on, the precharge devices are off, and the input pair's drain
*   currents discharge the D and then the X nodes; the decision is set by the charge difference
*   they remove before the X nodes fall by about |Vtp| and the P cross pair starts regeneration.
*   Integrating a current for T_int is a boxcar filter: its noise bandwidth is 1 / (2 T_int).
*   So the input-referred noise is the input-referred density of the integrating stage, integrated
*   from f_lo to 1 / (2 T_int).
* Part 1 (transient, the real cell): INP = INN = 0.9 V, 10 MHz clock; T_int = time from the core
*   clock clkc at VDD/2 to the X node xp at VDD - 0.35 V (|Vtp| of the 0.3u/0.2u P cross pair,
*   taken as 0.35 V), averaged over the decisions of edges 2 to 4.
* Part 2 (.noise, a DC bias of the integration path): the cell's own devices in this phase, at
*   the cell's sizes (cells/sa_comp.sch): tail 0.3u/1u with its gate at VDD, input pair 2.5u/0.6u,
*   N cross pair 1u/0.4u as cascodes with their gates at VDD (the X nodes are still high), and
*   the X nodes held at VDD - 0.175 V (halfway through their fall) by 0 V meters on DC sources.
*   Each input reaches its gate through the cell's rppd 0.5u x 19u onto its cmim 18.3 x 18.3 um,
*   so the gates' kT/C noise is counted; INN's outer node sits on the 1 nF VOUT (a short for
*   noise), INP's outer node on the VREF pin's 10 kohm / 1 pF (the standard stimulus; counted).
*   The output is the differential drain current, turned into a voltage by a noiseless B source.
*   The P cross pair and the precharge devices are off in this phase and are left out.
* Prints t_int_ns, f_enbw_mhz, gm_us (the pair's transconductance at this bias), vn_in_uv
* (rms, 1 kHz .. f_enbw, with flicker) and vn_white_uv (rms, 1 MHz .. f_enbw).
* KLU breaks .noise: the deck selects the Sparse solver.
.option sparse
.param xdrop=0.175 vtp=0.35

* ---- part 1: the cell itself, balanced inputs, for T_int ----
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
cq q 0 3f
cqb qb 0 3f
cclkd clkd 0 10f
cclku clku 0 10f

* ---- part 2: the integration path at its DC bias (the cell's sizes) ----
vdd2 vdd2 0 {vdd}
* VREF pin: 0.9 V through 10 kohm with 1 pF (the source; its noise is counted apart)
vnin nin 0 dc 0.9 ac 1
rnsrc nin pin 10k
cnsrc pin 0 1p
* VOUT: 0.9 V on the 1 nF output capacitor (a short for noise)
vnout pout 0 0.9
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
* output: the differential drain current in volts (1 V per uA), noiseless
bout nout 0 v = 1e6 * (i(vxn) - i(vxp))
rout nout 0 1meg

.control
set num_threads=1
* part 1: T_int over the decisions of edges 2, 3 and 4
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
* kept as a variable: the next analyses start plots of their own
set fb = $&fenbw
* part 2: the bias point and the pair's gm at 1 kHz, where the input RCs pass the signal whole
* (1 V of nout per uA, so gm in uS). The input is quasi-static against T_int: the noise is
* referred to the input by this low-frequency gm, not by the gain at each frequency (above the
* gates' RC poles the gain falls while the pair's own noise does not).
op
ac lin 1 1k 1k
let gm_us = abs(v(nout))
echo "gm_us = $&gm_us"
set gmv = $&gm_us
* output noise (ngspice's totals are rms) with flicker from 1 kHz, then the white part alone
* from 1 MHz, each to f_enbw; divided by gm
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
