* ctrl_cosim alone: reset, search, enable
.param vdd=1.2
.include ctrl_cosim.spice

Vvdd vdd 0 {vdd}

* CLKD and CLKU 6 ns apart, through 50 ohm
Vclkd clkd_s 0 pulse(0 {vdd} 6n 1n 1n 49n 100n)
Rclkd clkd_s clkd 50
Vclku clku_s 0 pulse(0 {vdd} 12n 1n 1n 49n 100n)
Rclku clku_s clku 50

* RST_N released at 0.3 us; EN low from 4 to 5.5 us
Vrst rst_s 0 pwl(0 0 0.3u 0 0.301u {vdd})
Rrst rst_s rst_n 1k
Ven en_s 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 5.5u 0 5.501u {vdd})
Ren en_s en 1k

* UP and DROOP held high, VOUT far below VREF as at start-up
Vup up_s 0 {vdd}
Rup up_s up 1k
Vdroop droop_s 0 {vdd}
Rdroop droop_s droop 1k

xctrl clkd clku rst_n en up droop d7 d6 d5 d4 d3 d2 d1 d0 cmp_en vdd 0 ctrl_cosim

* Gate-driver input on each output (estimate)
Cl7 d7 0 5f
Cl6 d6 0 5f
Cl5 d5 0 5f
Cl4 d4 0 5f
Cl3 d3 0 5f
Cl2 d2 0 5f
Cl1 d1 0 5f
Cl0 d0 0 5f
Clc cmp_en 0 5f

.control
set num_threads=1
tran 0.5n 7u
wrdata ctrl_cosim_out.txt v(clkd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(cmp_en)
meas tran d7_max max v(d7)
echo "d7_max_v = $&d7_max"
quit
.endc
.end
