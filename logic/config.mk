# ORFS design configuration of the lock detector on ihp-sg13g2
LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lockdetect
export DESIGN_NICKNAME = lockdetect
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/../rtl/lockdetect.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc

# Floorplan and placement
# About 70 cells: a loose core keeps placement and routing short.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.45

# Slow and fast corners, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(LOGIC_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl

# Filler only: the platform's decap cells are left out after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
