# ==============================================================================
# config.mk : OpenROAD-flow-scripts set-up of the regulator controller
# ==============================================================================
export DESIGN_NAME     = ldo_ctrl
export DESIGN_NICKNAME = ldo_ctrl
export PLATFORM        = sky130hd

LDO_CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LDO_CTRL_ROOT := $(abspath $(LDO_CTRL_FLOW)/../..)
LDO_CTRL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
export VERILOG_FILES        = $(LDO_CTRL_ROOT)/rtl/ldo_ctrl.v
export VERILOG_INCLUDE_DIRS = $(LDO_CTRL_ROOT)/rtl
export SDC_FILE             = $(LDO_CTRL_FLOW)/constraint.sdc
export LDO_CTRL_SDC         = $(LDO_CTRL_FLOW)/constraint.sdc

# ------------------------------------------------------------------------------
# Floorplan and pins
# ------------------------------------------------------------------------------
export DIE_AREA       = 0 0 70 60
export CORE_AREA      = 4.6 5.44 65.32 54.4
export IO_CONSTRAINTS = $(LDO_CTRL_FLOW)/pins.tcl

# ------------------------------------------------------------------------------
# Corners and timing repair
# ------------------------------------------------------------------------------
# The flow repairs at the slow and fast corners that sign-off times, and
# repairs after the clock tree once the SDC has been read again against it.
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LDO_CTRL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LDO_CTRL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LDO_CTRL_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------
# Plain fill only, so that no device is added after synthesis.
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
