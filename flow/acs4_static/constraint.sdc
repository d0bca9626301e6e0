# The static baseline: every flip-flop on the rising edge of clk
# The period is a starting point for STA, which reports the achieved one.
current_design acs4_static
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
