root := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = align
export VERILOG_FILES = $(root)/rtl/align.sv
export SDC_FILE = $(root)/flow/constraint.sdc
export WORK_HOME = $(root)/build/flow

export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.5

# both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# clock tree under the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid
export MAKE_TRACKS = $(root)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(root)/flow/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
