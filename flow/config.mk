export DESIGN_NAME = komet_rx_seq
export DESIGN_NICKNAME = komet_rx_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/komet_rx_seq.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# read with slang, as in the project's own synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SYNTHESIS

# kit liberty
# slow is the lowest supply at the hot end, fast the highest supply of the macro's range at
# the cold end. The 1.35 to 1.65 V files belong to the kit's 1.5 V supply, outside 1.08 to 1.32 V.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

export DONT_USE_CELLS = sg13g2_lgcp_1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# clock tree
# the kit's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# the kit's decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
