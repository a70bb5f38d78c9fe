export DESIGN_NAME = bobsled_logic
export DESIGN_NICKNAME = bobsled_logic
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# SOURCES
# Packages are read ahead of the modules that import them.
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*_pkg.sv)) \
                       $(filter-out %_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
# The last met4 stripe can fall on the core's edge, where its via stacks reach the met3 pins at the
# die's edge and leave met3 spacing violations after routing. A 4 um margin keeps them apart.
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# REPAIR AFTER THE CLOCK TREE
# Port paths and the crossings between the two clocks carry the tree's latency, so timing is repaired
# once the tree is built and the SDC has been read again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BOBSLED_SDC = $(FLOW_DIR)/constraint.sdc
