# elbow-rail controller: the timing it must meet (Architecture, "Blocks", controller; second
# review of the plan, case 3).
#
# Both clocks are 10 MHz and come from the comparator's delay chain:
#   clk_cap = CLKD, the capture edge, some ns after the sampling edge CLK;
#   clk_upd = CLKU, CLKD delayed by at least 4 ns (the comparator bench prints both delays).
# The path from the capture flops (UP, DROOP, the enable synchroniser) through the PD, search
# and saturation logic to the code flops must settle in CLKU - CLKD: clk_upd's edge is placed
# 4 ns after clk_cap's, the least that the comparator's chain guarantees.
set period    100.0
set upd_after 4.0
create_clock -name clk_cap -period $period -waveform [list 0 [expr $period / 2]] [get_ports clk_cap]
create_clock -name clk_upd -period $period -waveform [list $upd_after [expr $upd_after + $period / 2]] [get_ports clk_upd]

# 5% derate on every cell and net delay, both directions (the specification's check).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# UP and DROOP come from the comparators' SR latches: they change at the decision, after the
# sampling edge, and are steady at least 1 ns before CLKD (comparator bench, capture margin);
# they next change after the following sampling edge, tens of ns after CLKD.
set_input_delay -clock clk_cap -max [expr $period - 1.0] [get_ports {up droop}]
set_input_delay -clock clk_cap -min 50.0 [get_ports {up droop}]

# RST_N and EN are asynchronous pins. Each enters only its two-flop synchroniser (RST_N the
# clear of the reset synchroniser, EN the D of the enable synchroniser), which is there because
# no arrival time can be given: their paths are not timed. Everything after the synchronisers is.
set_input_delay -clock clk_cap 0.0 [get_ports {rst_n en}]
set_false_path -from [get_ports {rst_n en}]

# The code drives the gate drivers: it must leave the flops within 2 ns of CLKU so that a
# decision reaches the array within 20 ns of the sampling edge (CLKU <= 16 ns, drivers <= 2 ns).
set_output_delay -clock clk_upd -max [expr $period - 2.0] [get_ports {d[*]}]
set_output_delay -clock clk_upd -min 0.0 [get_ports {d[*]}]
# cmp_en changes on CLKD's falling edge and must be steady 10 ns later, well before the next
# sampling edge, where it gates the StrongARM clock.
set_output_delay -clock clk_cap -max [expr $period / 2 - 10.0] [get_ports cmp_en]
set_output_delay -clock clk_cap -min 0.0 [get_ports cmp_en]

# The drivers' first stage and the comparator's enable gate: a few fF each.
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {up droop rst_n en}]
