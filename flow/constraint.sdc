current_design loud_logic

# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.025 [get_ports unit_on*]
set_load 0.05 [get_ports code*]
set_max_fanout 16 [current_design]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 30 [get_ports run]
set_input_delay {*}$outside -min 0 [get_ports run]
set_input_delay {*}$outside 0 [get_ports rst_n]

# outputs settle within 10 ns of the edge, well before the array is judged
set_output_delay {*}$outside -max 90 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is released asynchronously into its own synchroniser: bound it, and drop its hold and removal
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
