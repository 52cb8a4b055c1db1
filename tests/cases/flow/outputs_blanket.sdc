create_clock -name clk125 -period 8.0 [get_ports clk125]
set_output_delay 1.6 -max -clock clk125 [all_outputs]
set_output_delay 0.0 -min -clock clk125 [all_outputs]
