export DESIGN_NAME = cal_sar
export PLATFORM    = ihp-sg13g2

HERE := $(abspath $(dir $(DESIGN_CONFIG)))

# SOURCES
export VERILOG_FILES      = $(HERE)/../rtl/cal_sar.sv
# CHANNELS = 8 builds bank8's logic under the same module name.
CHANNELS ?= 1
ifneq ($(CHANNELS),1)
export VERILOG_TOP_PARAMS = CHANNELS $(CHANNELS)
endif
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HERE)/cal_sar.sdc
# The flow drops SDC_FILE after synthesis, so the post-tree step gets the path under its own name.
export CAL_SAR_SDC        = $(HERE)/cal_sar.sdc

# CORNERS
# The kit's own Liberty, one file for each corner.
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired with 100 ps to spare for the extracted, derated timing.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export MAKE_TRACKS      = $(HERE)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HERE)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL                = $(HERE)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64
# Decaps carry Metal1 inside the cell, and fill is placed after the route,
# so only plain fillers are used.
export FILL_CELLS                   = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
