# trim_search on sky130hd, for the stock OpenROAD flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/trim_search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export TRIM_SEARCH_SDC = $(SDC_FILE)

# corners
# The logic's rail comes through the search header from VDD (1.62 to 1.98 V), so the slow
# corner is the 1.60 V library and the fast one the 1.95 V library at -40 C, the fastest there
# is. The hot corner (1.95 V, 100 C, the hottest fast library) is there for the leakage.
export CORNERS = slow fast hot
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOT_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
# The die is set by the power straps (met4 and met5 at a 27 um pitch), not by the cells.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.45

# timing repair once the tree is built, with the port delays taken from it
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
