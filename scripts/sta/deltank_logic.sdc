create_clock -name clk_ref -period 8.333 [get_ports clk_ref]
create_clock -name ckr -period 8.0 [get_ports ckr]
# The count crosses in Gray code and the monitor's toggle through five flops.
set_clock_groups -asynchronous -group {clk_ref} -group {ckr}

set_clock_uncertainty 0.1 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [delete_from_list [all_inputs] [get_ports {clk_ref ckr rst_n}]]
set_input_delay 1.0 -clock clk_ref $inputs
# The TDC register settles 7.1 ns after the reference edge at ss_125C_1v71.
set_input_delay 7.1 -clock clk_ref [get_ports therm*]
set_output_delay 1.0 -clock clk_ref [all_outputs]
# rst_n asserts at once and the sequencer starts from its synchronised copy.
set_false_path -from [get_ports rst_n]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
