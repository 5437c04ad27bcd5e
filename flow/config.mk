CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = gvw_seq
export DESIGN_NICKNAME = gvw_seq
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(abspath $(CONFIG_DIR)/../rtl/gvw_seq.sv)
export SDC_FILE = $(CONFIG_DIR)/gvw_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's grid sets the core. Its TopMetal1 and TopMetal2 straps, a VDD
# and VSS pair 37.8 um apart at a 13.6 um offset, need 53.6 um each way, and the
# synthesised cells fill about half of that. The margin holds the supply ring.
export CORE_AREA = 18.24 18.90 72.48 75.60
export DIE_AREA = 0 0 90.72 94.50
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(CONFIG_DIR)/make_tracks.tcl

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# FILL
# Fillers go in after detailed routing, which never saw them. Decap cells carry
# Metal1 inside the row, so only the bare fillers are listed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
