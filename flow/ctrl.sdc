# 20 MHz control clock
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set inputs [get_ports {rst_n en sel[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]

# the core buffer that takes each output and an estimated 100 fF of wiring
set_load 0.102 $outputs

# the pins come from core registers on the same clock; ready returns to them
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max 20.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
