RUN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = pohx6_ctrl
export DESIGN_NICKNAME = pohx6_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RUN_DIR)/pohx6_ctrl.sv
export SDC_FILE = $(RUN_DIR)/constraint.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the script reads it under this name
export CTRL_SDC = $(RUN_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
# The kit's TopMetal stripes need a core about 55 um across, far more than six flops fill.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 18 18 82 82
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(RUN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(RUN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE AND REPAIR
# The kit's Liberty limits fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RUN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

export NUM_CORES = 1
