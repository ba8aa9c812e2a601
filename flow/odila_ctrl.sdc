current_design odila_ctrl

# CLOCK
set clk_period 1000.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS AND OUTPUTS
# en, cal_en, vsel and limit are asynchronous and pass through their synchronisers. They keep
# the input delay so that no endpoint is left unconstrained.
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_input_transition 1.0 [all_inputs]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
