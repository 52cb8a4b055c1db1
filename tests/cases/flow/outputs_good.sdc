create_clock -name clk125 -period 8.0 [get_ports clk125]
set_input_delay 2.0 -max -clock clk125 [get_ports {data_half[*]}]
set integrator_outputs [get_ports {word[*]}]
set_output_delay 5.0 -max -clock clk125 $integrator_outputs
set_output_delay 0.3 -min -clock clk125 $integrator_outputs
set_output_delay 1.6 -max -clock clk125 [get_ports {code[*] cal}]
set_output_delay 0.1 -min -clock clk125 [get_ports {code[*] cal}]
