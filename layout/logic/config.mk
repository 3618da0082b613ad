LOGIC_LAYOUT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT   := $(abspath $(LOGIC_LAYOUT)/../..)
LOGIC_KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME     = ammdiodethermal_logic
export DESIGN_NICKNAME = ammdiodethermal_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/sar_ctrl.sv \
                       $(LOGIC_ROOT)/rtl/power_ctl.sv \
                       $(LOGIC_ROOT)/rtl/ammdiodethermal_logic.sv
export SDC_FILE  = $(LOGIC_LAYOUT)/constraint.sdc
export LOGIC_SDC = $(LOGIC_LAYOUT)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOGIC_KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 4 4 66 66
export PLACE_DENSITY = 0.70

# KEPT CELLS
export PRE_FLOORPLAN_TCL = $(LOGIC_LAYOUT)/keep_cells.tcl
export POST_PDN_TCL      = $(LOGIC_LAYOUT)/keep_cells.tcl

# TIMING REPAIR
# The repair after the clock tree runs in the hook instead of the stock step,
# on the SDC read again with the clocks propagated, as the final timing reads it.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_LAYOUT)/post_cts.tcl
