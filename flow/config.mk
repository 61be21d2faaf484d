# gyrail_seq on ihp-sg13g2, for the stock flow in $(FLOW_HOME)
# make runs inside FLOW_HOME, so every path here is absolute.

GYRAIL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GYRAIL_ROOT := $(abspath $(GYRAIL_FLOW)/..)
GYRAIL_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

export DESIGN_NAME = gyrail_seq
export DESIGN_NICKNAME = gyrail_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GYRAIL_ROOT)/rtl/gyrail_seq.sv
export SDC_FILE = $(GYRAIL_FLOW)/gyrail_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(GYRAIL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(GYRAIL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(GYRAIL_FLOW)/tracks.tcl

# Clock tree
# The Liberty's fanout limit of 8 binds the tree too. Timing repair waits for the
# tree and the port budgets taken from it, in post_cts.tcl, which reads the SDC
# through GYRAIL_SDC because the flow has unset SDC_FILE by then.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GYRAIL_FLOW)/post_cts.tcl
export GYRAIL_SDC = $(SDC_FILE)

# Route
export FASTROUTE_TCL = $(GYRAIL_FLOW)/fastroute.tcl

# Fill without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# OpenROAD saves images through Qt, which wants a runtime folder of its own
export XDG_RUNTIME_DIR = $(WORK_HOME)/xdg
