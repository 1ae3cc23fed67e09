CONTROLLER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CONTROLLER_ROOT := $(patsubst %/,%,$(dir $(CONTROLLER_FLOW)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = march_c_bist
export DESIGN_NICKNAME = march_c_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONTROLLER_ROOT)/rtl/march_c_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROLLER_FLOW)/constraint.sdc

# the flow unsets SDC_FILE before the post-tree step, which reads this name
export CONTROLLER_SDC = $(CONTROLLER_FLOW)/constraint.sdc

# liberty
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# floorplan, die and core corners on the 0.48 by 0.42 um routing grid
export DIE_AREA = 0 0 135.36 139.86
export CORE_AREA = 17.76 18.9 117.6 120.96
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CONTROLLER_FLOW)/tracks.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair. Hold is repaired with 0.1 ns to spare, because the flow times both corners in one
# session and its slack differs from that of one corner timed alone.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(CONTROLLER_FLOW)/fastroute.tcl
