# Sequencer on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Clock tree: Liberty's fanout limit of 8 binds the tree too
# A buffer every 40 um gives this small tree inner levels, so that its root drives 2 and not 16.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# Tracks on the cells' grid, and a lighter layer adjustment, to speed routing
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decaps, placed before detailed routing by the stock flow
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
