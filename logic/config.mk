# ORFS design configuration of the lock detector on ihp-sg13g2
LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lockdetect
export DESIGN_NICKNAME = lockdetect
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/../rtl/lockdetect.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc

# Floorplan and placement
# About 90 cells: a loose core keeps placement and routing short.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.45

# Slow and fast corners, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Clock tree
# By default CTS builds the tree from sg13g2_buf_4 and buf_8 and balances the
# clock gate's branch with delay buffers. For 21 sinks that tree took 90.8 uW
# of the detector's 200.3 uW in lock, so it is built from sg13g2_buf_1 alone,
# without insertion delay or dummy loads. It then took 28.5 uW, and 36.4 uW of
# 176.2 uW with the three registers that mark a stopped fb. The arguments
# replace the flow's own, so the cluster size is set here. Liberty's fanout
# limit of 8 holds on the clock nets too.
export CTS_ARGS = -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1 -sink_clustering_enable \
  -sink_clustering_size 8 -sink_clustering_max_diameter 100 -distance_between_buffers 100 \
  -dont_use_dummy_load -no_insertion_delay -repair_clock_nets

# Routing
export MAKE_TRACKS = $(LOGIC_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl

# Filler only: the platform's decap cells are left out after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
