export DESIGN_NAME = locfa_encoder
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(realpath $(DESIGN_DIR)/../rtl/locfa_encoder.sv)
export SDC_FILE      = $(DESIGN_DIR)/locfa_encoder.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 2000

# repair at both libraries, so that hold is fixed where it is judged
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the liberty fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the site and row pitch, and 30% of every layer held back in global routing
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fillers only, since decap cells placed after detailed routing break this kit's rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
