* ctrl_cosim: the controller through d_cosim

.subckt ctrl_cosim CLKD CLKU RST_N EN UP DROOP D7 D6 D5 D4 D3 D2 D1 D0 CMP_EN VDD VSS

* Pin loads (Liberty input capacitances)
Cpin_up    UP    VSS 1.55f
Cpin_droop DROOP VSS 1.55f
Cpin_clkd  CLKD  VSS 2f
Cpin_clku  CLKU  VSS 2f
Cpin_rst   RST_N VSS 10.3f
Cpin_en    EN    VSS 1.55f

* Input bridges, thresholds at VIN
Ain_clkd  [%vd(CLKD VSS)]  [dclkd]  ctrl_in
Ain_clku  [%vd(CLKU VSS)]  [dclku]  ctrl_in
Ain_rst   [%vd(RST_N VSS)] [drst]   ctrl_in
Ain_en    [%vd(EN VSS)]    [den]    ctrl_in
Ain_up    [%vd(UP VSS)]    [dup]    ctrl_in
Ain_droop [%vd(DROOP VSS)] [ddroop] ctrl_in
.model ctrl_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)

* Controller; a vector's first node is its most significant bit, delay a flop's clock to Q.
* signoff replaces $ROOT by the project's root; a plain ngspice run must substitute it.
Actrl [ddroop dup den drst dclku dclkd] [dcmp dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] ctrl_lib
.model ctrl_lib d_cosim(simulation="$ROOT/build/cosim/elbow_rail_cosim.so" delay=300p)

* Output bridges through a sg13g2_buf_1's drive resistance
Aout_cmp [dcmp] [%vd(ncmp VSS)] ctrl_out
Aout_d7  [dd7]  [%vd(nd7 VSS)]  ctrl_out
Aout_d6  [dd6]  [%vd(nd6 VSS)]  ctrl_out
Aout_d5  [dd5]  [%vd(nd5 VSS)]  ctrl_out
Aout_d4  [dd4]  [%vd(nd4 VSS)]  ctrl_out
Aout_d3  [dd3]  [%vd(nd3 VSS)]  ctrl_out
Aout_d2  [dd2]  [%vd(nd2 VSS)]  ctrl_out
Aout_d1  [dd1]  [%vd(nd1 VSS)]  ctrl_out
Aout_d0  [dd0]  [%vd(nd0 VSS)]  ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p)
Rdrv_cmp ncmp CMP_EN 2.5k
Rdrv_d7  nd7  D7     2.5k
Rdrv_d6  nd6  D6     2.5k
Rdrv_d5  nd5  D5     2.5k
Rdrv_d4  nd4  D4     2.5k
Rdrv_d3  nd3  D3     2.5k
Rdrv_d2  nd2  D2     2.5k
Rdrv_d1  nd1  D1     2.5k
Rdrv_d0  nd0  D0     2.5k

.ends ctrl_cosim
