# The slice's clock: every flip-flop on the rising edge of clk; the domino gates evaluate in its low phase
# (their clock is clkd inverted). The period is a starting point for STA, which reports the achieved one.
current_design acs4_domino
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
# The domino clock enters at its own port clkd, tied to clk outside the block: it is timed as data launched
# by clk's falling edge (clkd falling starts evaluate, through the inverter, the dom_clkbuf_1 and the
# gates' CLK->Z arcs, to the flip-flops' next rising edge). Clock tree synthesis leaves it to our buffers.
set_input_delay 0 -clock clk -clock_fall [get_ports clkd]
set_input_delay  [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports {clk clkd}]]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
