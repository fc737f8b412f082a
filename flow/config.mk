export DESIGN_NAME     = lira_rx_logic
export DESIGN_NICKNAME = lira_rx_logic
export PLATFORM        = sky130hd

# The same RTL that the link model verilates, read by read_slang. ABC's speed script is kept: this
# flow's area script buffers and sizes after mapping and gave 27 % more cells in the same area.
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 0
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc

# Repair and timing at both corners that the specification names.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement. Without padding, detailed routing did not converge at the platform's
# placement density of 0.60, so each cell keeps a site of padding. The core margin keeps the met4
# straps' via stacks at the core's edge clear of the met3 pins at the die's edge.
export CORE_UTILIZATION = 50
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing capacity of each layer (flow/fastroute.tcl).
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT   = 100

# Reports before repair (DETAILED_METRICS writes the timing after the clock tree, before setup and hold
# repair), and the per-corner reports that the flow bench reads.
export DETAILED_METRICS      = 1
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/final_corners.tcl

# Antenna repair after global routing with diodes, to a 30 % ratio margin (flow/antenna_margin.tcl).
# The stock repair after detailed routing stays, and routes again only if a violation is left.
export LIRA_ANTENNA_MARGIN  = 30
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_ROOT)/flow/antenna_margin.tcl

# The first detailed routing reuses the pin access that global routing stored (flow/detail_route_once.tcl).
export PRE_DETAIL_ROUTE_TCL  = $(FLOW_ROOT)/flow/detail_route_once.tcl
