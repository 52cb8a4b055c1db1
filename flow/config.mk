# RUN FOLDER
# flow/run.py copies rtl/*.sv into the run folder and passes it as GARVO_RTL, so that the flow
# reads one set of sources even while rtl/ is edited.
GARVO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GARVO_RTL ?= $(abspath $(GARVO_FLOW)/../rtl)

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(GARVO_RTL)/*.sv))
export SDC_FILE = $(GARVO_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# The power ring needs a core of at least 100 um, 20 um inside the die.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.50
# One free site each side of every cell. Pin access checks abutting cells together, which took
# 100 CPU s in each of global and detailed routing, and 20 s with the gap.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS = $(GARVO_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(GARVO_FLOW)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(GARVO_FLOW)/detail_route.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too. Timing is repaired after the tree in
# post_cts.tcl, which reads the SDC again with the tree built. ORFS unsets SDC_FILE by then.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GARVO_FLOW)/post_cts.tcl
export GARVO_SDC = $(SDC_FILE)

# ROUTING AND FINISH
export POST_GLOBAL_ROUTE_TCL = $(GARVO_FLOW)/antenna.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(GARVO_FLOW)/final.tcl
