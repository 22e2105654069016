export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = sky130hd

export PROJECT_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(PROJECT_FLOW)/../rtl/decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc
export DECIMATOR_SDC = $(SDC_FILE)

# FLOORPLAN
# The core is a little over two met5 strap pitches wide, so the power grid reaches every row.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75

# CORNERS
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE CLOCK TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_FLOW)/post_cts.tcl
