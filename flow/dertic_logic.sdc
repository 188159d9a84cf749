# Trim-search logic: 200 MHz on clk
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# On-chip variation, 5% either way. write_sdc drops it, so flow/derate.tcl
# sets it again in every later stage.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

set_input_delay 1.0 -clock clk $inputs
set_output_delay 1.0 -clock clk [all_outputs]

# set_in reaches set through a gate, which the two delays above leave 3 ns.
# It also opens the ready latch while low, so that latch has no clock and its
# data input is not timed.

# These inputs are asynchronous to clk and reach only synchronisers and the
# reset pins. The input delay still bounds their wires, but a hold or removal
# check on them means nothing, so it is cut.
set_false_path -hold -from [get_ports {rst_n enable keep_trim retrim trim_load pulse_in}]
