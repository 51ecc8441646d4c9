# trim_sar through the stock ORFS flow on ihp-sg13g2 at 1.2 V

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_sar.sdc

# Corners
# The flow repairs setup and hold at both stdcell corners, not just typical.
# run.sh names the Liberty files, which are the platform's own slow and fast
# ones when it is not used.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# Edges sit on whole 0.48 um sites and whole 3.78 um rows from the die's
# origin, so cell pins land on the tracks below. The power ring wants a core
# of about 100 um with 20 um around it.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Placement
export PLACE_DENSITY = 0.5

# Clock tree
# Liberty caps fanout at 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# The kit's decap cells break rule M1.b in KLayout's deck, so the rows get
# fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
