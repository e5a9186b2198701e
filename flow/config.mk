export DESIGN_NAME = march
export PLATFORM = ihp-sg13g2

flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(flow_dir)../rtl/march.sv)
export SDC_FILE = $(flow_dir)march.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The platform's power ring needs a core of at least 100 um and about 20 um around it, so
# the size is fixed rather than taken from the cell count. The edges sit on the site and row grid.
export DIE_AREA = 0 0 150.72 154.98
export CORE_AREA = 20.16 22.68 130.56 132.3
export PLACE_DENSITY = 0.65

# routing
# The platform's tracks miss the cells' pin grid. Tracks on that grid (0.48 um by 0.42 um) and a
# 30 % reserve in global routing take the routing time down to about a third.
export MAKE_TRACKS = $(flow_dir)tracks.tcl
export FASTROUTE_TCL = $(flow_dir)fastroute.tcl

# clock tree
# The Liberty fanout limit of 8 also binds the clock tree, so the leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1

# fill
# Decap cells placed after routing can break the Metal1 spacing (M1.b) to the wires, so the
# fill uses plain filler cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run
export OR_SEED = 1
export NUM_CORES = 2
