FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = zt_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/zt_sync.sv $(RTL_DIR)/zt_count.sv $(RTL_DIR)/zt_search.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2420

# repair both corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export DIE_AREA = 0 0 130 130
export CORE_AREA = 20 20 110 110

# the Liberty fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
