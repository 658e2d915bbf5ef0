# The latches are transparent while clk is low and need a low phase of 4.0 ns at ss with this
# ideal clock edge to write either value (min_pulse_width of eg_rhllat_1). The clock runs at
# 40 ns, the period at which the block was first signed off with the latch.
create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_input_delay 4 -clock clk [get_ports {en a[*] b[*]}]
set_output_delay 4 -clock clk [all_outputs]
set_driving_cell -lib_cell eg_inv_1 -pin Y [get_ports {en a[*] b[*]}]
set_load 0.01 [all_outputs]
