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

# REGISTER BUS
set bus_inputs [get_ports {addr[*] wdata[*] write read}]
set_input_delay 1.6 -max -clock clk125 $bus_inputs
set_input_delay 0.4 -min -clock clk125 $bus_inputs

# OUTPUTS TO THE INTEGRATOR
# word and rdata leave rising-edge flops for the integrator's registers on the next rising
# edge. The integrator gets 5 ns of the period for its route and setup, and the block keeps
# 3 ns less the clock uncertainty for its clock tree, clock-to-output and port buffers. The
# minimum of 0 ns lets registers on the same clk125 take them with no hold time at the pins.
set integrator_outputs [get_ports {word[*] rdata[*]}]
set_output_delay 5.0 -max -clock clk125 $integrator_outputs
set_output_delay 0.0 -min -clock clk125 $integrator_outputs

# OUTPUTS TO THE SLICE
# code leaves a falling-edge flop, and the interpolators load it after the next rising
# edge, so 1.6 ns of the half period is kept for the route and their code registers' setup.
# The trims and cal also leave falling-edge flops but reach no register, as the samplers
# take them as levels and calibration waits 4 words after each change. They keep the code's
# figures.
set slice_outputs [get_ports {code[*] trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*] cal}]
set_output_delay 1.6 -max -clock clk125 $slice_outputs
set_output_delay 0.0 -min -clock clk125 $slice_outputs

# RESET
# rst_n is asynchronous and its release is retimed by the reset synchroniser, so it keeps only
# a bound of one period and no hold check.
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
