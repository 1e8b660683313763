# ------------------------------------------------------------------------------
# constraint.sdc    Logic clock, port delays and derate
# ------------------------------------------------------------------------------

current_design aegdel_logic

set clock_period 10.0
set port_share   0.2

create_clock -name clk_div -period $clock_period [get_ports clk_div]

# ports
set_input_delay  [expr {$clock_period * $port_share}] -clock clk_div [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $port_share}] -clock clk_div [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
