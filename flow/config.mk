export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2

export SAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SAR_FLOW_DIR)/../rtl/trim_sar.sv
export SDC_FILE = $(SAR_FLOW_DIR)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# kit liberty, 1.2 V logic
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# tracks on the cell grid
export MAKE_TRACKS = $(SAR_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# Fillers are placed before detailed routing, so that its report covers every cell of the final layout.
# The decap cells of the platform's list are left out, as signoff help closing advises for this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(SAR_FLOW_DIR)/fill.tcl
