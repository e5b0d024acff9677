# ==============================================================================
# constraint.sdc : controller clock, port budgets and the asynchronous reset
# ==============================================================================
current_design ldo_ctrl

# clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]
set_output_delay {*}$outside -max 20.0 [get_ports {ctrl[*] dir_n[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {ctrl[*] dir_n[*]}]

# The reset comes from outside the regulator and is released through the
# two-stage synchroniser, so it keeps a bound and no hold check.
set_max_delay 50.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
