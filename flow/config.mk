# titlo_ctrl through the stock OpenROAD-flow-scripts flow, platform sky130hd.
# Run by benches/logic_flow.sh: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<build dir>.

# This folder, wherever the project is checked out.
TITLO_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = titlo_ctrl
export DESIGN_NICKNAME = titlo_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(TITLO_FLOW_DIR)/../rtl/titlo_ctrl.sv
export SDC_FILE      = $(TITLO_FLOW_DIR)/titlo_ctrl.sdc

# Sixteen flops and their buffers, about 0.6 of the 60 cells the architecture allows. A fixed
# 50 x 50 um die (core 5 um in from each edge) keeps the floorplan independent of the cell count
# and leaves room for the met4 and met5 power straps (27 um pitch) and the twelve pins.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.50

# The stock flow repairs one corner unless told of two: repair setup at the slow corner and hold
# at the fast one, the two that benches/logic_flow.sh times (see there for the choice).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# A little hold margin against the difference between the flow's parasitics and the final
# extraction that the bench times.
export HOLD_SLACK_MARGIN = 0.1
