# hamsub_cal on ihp-sg13g2

export DESIGN_NAME = hamsub_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HAMSUB_ROOT)/rtl/hamsub_cal.sv
export SDC_FILE = $(HAMSUB_ROOT)/flow/hamsub_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends of the Liberty range
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
export MAKE_TRACKS = $(HAMSUB_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HAMSUB_ROOT)/flow/fastroute.tcl

# Fill with filler cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
