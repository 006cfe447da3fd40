SEQ_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(realpath $(SEQ_FLOW_DIR)/..)
SEQ_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq_clock_gate.sv $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# the kit's own Liberty at every corner, typical for synthesis as in synth/seq.ys
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# clock stop and gate onto sg13g2_or2_1 and sg13g2_lgcp_1
export SYNTH_CANONICALIZE_TCL = $(SEQ_FLOW_DIR)/clock_gate.tcl

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# fanout limit of 8 on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing tracks on the cell grid
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# decap cells spoil the routed DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack per corner for the bench, and no GUI images
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/final_report.tcl
