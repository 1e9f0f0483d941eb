# Controller timing constraints

# Clocks CLKD (capture) and CLKU (update). CLKU is placed 4 ns after CLKD, the least that the
# comparator's delay chain guarantees (row update_window), so the logic between them settles in 4 ns.
set period    100.0
set upd_after 4.0
create_clock -name clk_cap -period $period -waveform [list 0 [expr $period / 2]] [get_ports clk_cap]
create_clock -name clk_upd -period $period -waveform [list $upd_after [expr $upd_after + $period / 2]] [get_ports clk_upd]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# UP and DROOP are steady from 1 ns before CLKD (row capture_margin) until the next sampling edge.
set_input_delay -clock clk_cap -max [expr $period - 1.0] [get_ports {up droop}]
set_input_delay -clock clk_cap -min 50.0 [get_ports {up droop}]

# RST_N and EN are asynchronous and enter only their two-flop synchronisers, so their paths are
# not timed.
set_input_delay -clock clk_cap 0.0 [get_ports {rst_n en}]
set_false_path -from [get_ports {rst_n en}]

# The code must leave its flops within 2 ns of CLKU, so a decision reaches the array within 20 ns
# of the sampling edge.
set_output_delay -clock clk_upd -max [expr $period - 2.0] [get_ports {d[*]}]
set_output_delay -clock clk_upd -min 0.0 [get_ports {d[*]}]

# cmp_en changes on CLKD's falling edge and must be steady 10 ns later, before the next sampling
# edge gates the StrongARM clock.
set_output_delay -clock clk_cap -max [expr $period / 2 - 10.0] [get_ports cmp_en]
set_output_delay -clock clk_cap -min 0.0 [get_ports cmp_en]

# Loads and drives of the pins
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {up droop rst_n en}]
