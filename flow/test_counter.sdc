# Test counter constraints

set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Take the inputs from the modulator's clock domain
# dout and dc_test move in the clock-high half and are still by 0.5625 of the period.
set inputs [get_ports {dout dc_test reset}]
set_input_delay -clock clk -max [expr 0.5625 * $period] $inputs
set_input_delay -clock clk -min 0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Give the reader of code and done half a period
set outputs [all_outputs]
set_output_delay -clock clk -max [expr 0.5 * $period] $outputs
set_output_delay -clock clk -min 0 $outputs
set_load 0.01 $outputs
