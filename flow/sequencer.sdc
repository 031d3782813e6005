current_design sequencer

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# rst_n asserts asynchronously and its release is synchronised inside
set_false_path -from [get_ports rst_n]

# the outputs drive always-on gates and are sampled by no clock
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.5 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
