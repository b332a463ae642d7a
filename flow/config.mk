export DESIGN_NAME = wakeseq
export DESIGN_NICKNAME = wakeseq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# outputs under build/flow
export WORK_HOME = $(PROJECT_ROOT)/build/flow

# the filter's own gate netlist
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/wakeseq/wakeseq.v
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wakeseq.sv

# the post-CTS hook reads the SDC under a name of its own because the flow clears SDC_FILE after synthesis
export SDC_FILE = $(FLOW_DIR)/wakeseq.sdc
export WAKESEQ_SDC = $(SDC_FILE)

# corners
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
export DIE_AREA = 0 0 130 130
export CORE_AREA = 17.76 18.9 112.32 109.62
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree and repair
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the clock runs in sleep, so the tree is built of the smallest buffers
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# decaps go in after detailed routing and are never checked by it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
