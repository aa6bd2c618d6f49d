export DESIGN_NAME = calib
export PLATFORM    = ihp-sg13g2

CALIB_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(abspath $(CALIB_FLOW_DIR)/../rtl/calib.sv)
export SDC_FILE      = $(CALIB_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc maps for the VCO domain, the faster of the two clocks
export ABC_CLOCK_PERIOD_IN_PS = 2500

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
export TNS_END_PERCENT  = 100

# TRACKS AND GLOBAL ROUTING
# The platform's tracks miss the cell grid, so tracks are laid at the site
# pitch (0.48 um) and at a ninth of the row (0.42 um).
export MAKE_TRACKS   = $(CALIB_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CALIB_FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds for clock nets too. At a buffer distance
# of 100 um the reference tree's root drove 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# buf_8 and buf_16 leaves doubled the clock network's power at 160 MHz. buf_2
# alone still meets timing on these short trees and saves a further 20 uW
# against buf_4.
export CTS_BUF_LIST = sg13g2_buf_2

# Dummy loads that balance the trees cost 3 uW on the VCO net, and the skew
# is met without them. CTS_ARGS replaces ORFS's arguments, so it repeats them.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load

# FILL
# Decap cells break rule M1.b, so only plain fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
