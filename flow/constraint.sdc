current_design ctrl

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set requests [get_ports {EN_REQ BAND_REQ[*]}]
set_input_delay {*}$outside -max 10.0 $requests
set_input_delay {*}$outside -min 0.5 $requests
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N is asynchronous and only clears the reset synchroniser, so its delay
# is bounded and its hold check dropped
set_max_delay -ignore_clock_latency 5.0 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
