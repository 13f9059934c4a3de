export DESIGN_NAME = leoci_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT)/rtl/leoci_encoder.sv
export SDC_FILE = $(ROOT)/flow/leoci_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# corners from the kit's own liberty
export KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
# abc maps against the corner that limits setup
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(ROOT)/flow/make_tracks.tcl
# pins on the top and bottom edges. At the sides each row's rail drops to the ring through a via
# stack in the margin, and a pin placed beside one kept a spacing violation open for 19 router
# iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree: liberty's fanout limit of 8 holds on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# routing
export FASTROUTE_TCL = $(ROOT)/flow/fastroute.tcl

# fillers without decap cells, placed before detailed routing so that the router sees them
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(ROOT)/flow/fillers.tcl
export USE_FILL = 1
