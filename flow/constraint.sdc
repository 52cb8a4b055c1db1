# CLOCK
create_clock -name clk125 -period 8.0 [get_ports clk125]
set_clock_uncertainty -setup 0.2 [get_clocks clk125]
set_clock_uncertainty -hold 0.05 [get_clocks clk125]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk125]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# HALF-WORDS
# Each half-word changes 2 ns after every edge of clk125 and holds for 4 ns, so it is centred
# on the next edge. A delay of 2 ns after both edges, as max and as min, leaves exactly 2 ns of
# setup and 2 ns of hold to the registers of either edge.
set half_words [get_ports {data_half[*] edge_half[*]}]
set_input_delay 2.0 -max -clock clk125 $half_words
set_input_delay 2.0 -min -clock clk125 $half_words
set_input_delay 2.0 -max -clock clk125 -clock_fall -add_delay $half_words
set_input_delay 2.0 -min -clock clk125 -clock_fall -add_delay $half_words

# REGISTER BUS AND OUTPUTS
set bus_inputs [get_ports {addr[*] wdata[*] write read}]
set_input_delay 1.6 -max -clock clk125 $bus_inputs
set_input_delay 0.4 -min -clock clk125 $bus_inputs
set_output_delay 1.6 -max -clock clk125 [all_outputs]
set_output_delay 0.0 -min -clock clk125 [all_outputs]

# RESET
# rst_n is asynchronous and its release is retimed by the reset synchroniser, so it keeps only
# a bound of one period and no hold check.
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
