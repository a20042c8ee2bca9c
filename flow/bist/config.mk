export DESIGN_NAME = bittle_bist
export PLATFORM = sky130hd

BIST_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
BIST_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(abspath $(BIST_DIR)/../../rtl/bittle_bist.sv)
export SDC_FILE = $(BIST_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 40

# corners
# at 1.6 V the cold library is the slower one (temperature inversion), and it is the macro's own slow corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BIST_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BIST_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# placement
# conb_1 beside some cells breaks the npc spacing rule (npc.2), so every legalisation keeps a site free on either
# side of it
export PRE_DETAIL_PLACE_TCL = $(BIST_DIR)/pad_ties.tcl
export PRE_CTS_TCL = $(BIST_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BIST_DIR)/pad_ties.tcl

# timing repair
# the port budgets follow the built clock tree, so repair after the tree is left to post_cts.tcl, which reads the
# constraints again from BIST_SDC_FILE because SDC_FILE is erased by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_DIR)/post_cts.tcl
export BIST_SDC_FILE = $(SDC_FILE)

# hold is repaired 0.1 ns past zero because the flow repairs on estimated parasitics and is judged on extracted ones
export HOLD_SLACK_MARGIN = 0.1
