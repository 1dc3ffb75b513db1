export DESIGN_NAME = menvig_seq
export PLATFORM    = ihp-sg13g2

MENVIG_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(MENVIG_FLOW)/../rtl/menvig_seq.sv
export SDC_FILE      = $(MENVIG_FLOW)/constraint.sdc

# The flow clears SDC_FILE before clock tree synthesis, so the CTS hook
# finds the constraints under this name.
export MENVIG_SDC = $(SDC_FILE)

# corners and margins
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Tracks on the cells' pin grid, and more headroom in global routing, because
# the platform's tracks miss the pins and slow detailed routing down.
export MAKE_TRACKS   = $(MENVIG_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MENVIG_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in the hook, once the port delays follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MENVIG_FLOW)/post_cts.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
