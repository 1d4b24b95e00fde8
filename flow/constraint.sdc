current_design tropa_ctrl

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# pins driven through 50 ohm with 100 ps edges, from logic on the same clock
set_input_transition 0.1 [all_inputs]
set_input_delay -max [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_input_delay -min 0 -clock clk [all_inputs -no_clocks]

# switch gates of the amplifier
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.05 [all_outputs]

# 5 % derate on every delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
