###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk125 -period 8.0000 [get_ports {clk125}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -cell_delay -early 0.9400
set_timing_derate -net_delay -early 0.9400
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -cell_check -late 1.1000
set_timing_derate -net_delay -late -clock 1.0500
set_timing_derate -net_delay -late -data 1.0200
set_timing_derate -cell_delay -early 0.9000 [get_cells {u_regs.cal_start$_DFF_PN0_}]
###############################################################################
# Design Rules
###############################################################################
