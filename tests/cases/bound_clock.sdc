# A clock and input delays of the block's form, for the reader of char/bound.tcl
create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_input_delay 4 -clock clk [get_ports {a}]
set_input_delay 4 -clock clk [get_ports {en b[*]}]
set_output_delay 4 -clock clk [all_outputs]
