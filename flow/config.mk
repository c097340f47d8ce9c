FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cotar_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cotar_seq.sv
export SDC_FILE = $(FLOW_DIR)/cotar_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The stock power ring needs a core of about 100 um, far more than the cells take.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CORNERS AND REPAIR
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty limits fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Decap cells break Metal1 spacing next to some cells, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
