###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk125 -period 8.0000 [get_ports {clk125}]
set_clock_uncertainty -setup 0.2000 clk125
set_clock_uncertainty -hold 0.0500 clk125
set_propagated_clock [get_clocks {clk125}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_n}] 8.0000
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
###############################################################################
# Design Rules
###############################################################################
