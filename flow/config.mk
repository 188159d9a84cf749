# Trim-search logic in the stock flow, ihp-sg13g2 (run through flow/flow.py)
export DESIGN_NAME = dertic_logic
export DESIGN_NICKNAME = dertic_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_FILES)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DERTIC_FLOW_DIR)/dertic_logic.sdc

# Floorplan and routing grid
export CORE_UTILIZATION = 30
export MAKE_TRACKS = $(DERTIC_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DERTIC_FLOW_DIR)/fastroute.tcl

# Placement spread out with one site of padding, which takes a half to two
# thirds off the detailed router's time
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Both corners repaired
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The stages' SDC files lose the derate, so every stage that repairs
# timing sets it again
export PRE_FLOORPLAN_TCL = $(DERTIC_FLOW_DIR)/derate.tcl
export PRE_RESIZE_TCL = $(DERTIC_FLOW_DIR)/derate.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DERTIC_FLOW_DIR)/derate.tcl
export PRE_CTS_TCL = $(DERTIC_FLOW_DIR)/derate.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DERTIC_FLOW_DIR)/derate.tcl
export POST_FINAL_REPORT_TCL = $(DERTIC_FLOW_DIR)/slack.tcl
