* Standard stimulus of the whole-IP benches

* The including deck sets tclk0, trst, ten, toff and ton (EN falls at toff and rises at ton), trlow
* and trhigh (RST_N low again between them), and a source Viprof whose value in volts is the extra
* sink in mA beyond the 18 kohm.

* Supply through 1 ohm
Vvin   vin_src 0 {vdd}
Rvin   vin_src vin 1

* CLK is pulse(0 {vdd} {tclk0} 1n 1n 49n 100n) written as a repeating PWL with a corner every
* 0.25 ns through each edge and through the 3 ns of decision after the rising one. Each corner is a
* breakpoint, so trap cannot step across an edge or a regeneration, where whole-IP runs stopped
* (R-3; doc/failures/ip_timestep_newton.md).
Vclk   clk_src 0 pwl(0 0 0.25n {vdd/4} 0.5n {vdd/2} 0.75n {0.75*vdd} 1n {vdd}
+ 1.25n {vdd} 1.5n {vdd} 1.75n {vdd} 2n {vdd} 2.25n {vdd} 2.5n {vdd} 2.75n {vdd} 3n {vdd}
+ 3.25n {vdd} 3.5n {vdd} 3.75n {vdd} 4n {vdd} 50n {vdd}
+ 50.25n {0.75*vdd} 50.5n {vdd/2} 50.75n {vdd/4} 51n 0 100n 0) td={tclk0} r=0
Rclk   clk_src clk 50

* References through 10 kohm
Vref   vref_src 0 0.9
Rref   vref_src vref 10k
Cref   vref 0 1p
Vdroop vdroop_src 0 0.87
Rdroop vdroop_src vdroop 10k
Cdroop vdroop 0 1p

* RST_N and EN through 1 kohm
Vrst   rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd} {trlow} {vdd} {trlow+1n} 0 {trhigh} 0 {trhigh+1n} {vdd})
Rrst   rst_src rst_n 1k
Ven    en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton} 0 {ton+1n} {vdd})
Ren    en_src en 1k

* Meter the IP's ground pin for the iq bench
Vvss   vss 0 0

xdut vin vss vout vref vdroop clk rst_n en d7 d6 d5 d4 d3 d2 d1 d0 elbow_rail

* Pin loads on D
Cd7 d7 0 5f
Cd6 d6 0 5f
Cd5 d5 0 5f
Cd4 d4 0 5f
Cd3 d3 0 5f
Cd2 d2 0 5f
Cd1 d1 0 5f
Cd0 d0 0 5f

* Load: 1 nF with its ESR, 18 kohm and a sink; tanh keeps an idle array from being driven below
* ground (DR-4)
Resr   vout vcap 0.1
Cout   vcap 0 1n
Rload  vout 0 18k
Bload  vout 0 I = 1m * v(iprof) * tanh(v(vout) / 0.1)
