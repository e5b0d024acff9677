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
# Array size
# ------------------------------------------------------------------------------
LDO_CTRL_PARAMS := $(LDO_CTRL_ROOT)/rtl/ldo_ctrl_params.vh
LDO_CTRL_SIZE   := $(shell awk -f $(LDO_CTRL_FLOW)/params.awk $(LDO_CTRL_PARAMS) 2>&1)

ifneq ($(firstword $(LDO_CTRL_SIZE)) $(words $(LDO_CTRL_SIZE)),size 3)
  $(error $(LDO_CTRL_PARAMS): $(LDO_CTRL_SIZE))
endif
export LDO_CTRL_N := $(word 2,$(LDO_CTRL_SIZE))
export LDO_CTRL_D := $(word 3,$(LDO_CTRL_SIZE))

# ------------------------------------------------------------------------------
# Floorplan and pins
# ------------------------------------------------------------------------------
# The core is 18 rows high and 132 sites wide at 34 ctrl and dir_n pins.  Each
# further pin adds four and a half sites, rounded up, because a bit's register,
# mux, clock inverter, repair buffer and share of the clock tree take about
# 68 um2, and this holds the utilisation near 66%.  The die is never narrower
# than the pin row with 19.55 um to either edge.
LDO_CTRL_PINS  := $(shell echo $$(($(LDO_CTRL_N) + $(LDO_CTRL_D))))
LDO_CTRL_SITES := $(shell pins=$(LDO_CTRL_PINS); area=$$((132 + (9 * (pins - 34) + 1) / 2)); \
                    row=$$((2 * pins + 64)); echo $$((area > row ? area : row)))
LDO_CTRL_RIGHT := $(shell awk 'BEGIN { printf "%g", 4.6 + 0.46 * $(LDO_CTRL_SITES) }')
LDO_CTRL_WIDTH := $(shell awk 'BEGIN { printf "%g", 4.6 + 0.46 * $(LDO_CTRL_SITES) + 4.68 }')

export DIE_AREA       = 0 0 $(LDO_CTRL_WIDTH) 60
export CORE_AREA      = 4.6 5.44 $(LDO_CTRL_RIGHT) 54.4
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
# Each output drives one switch gate next to its pin, so the port buffers
# are buf_1 and the clock tree is built of clkbuf_4: both keep the
# transistor count, and the cost of a regulator run, down.
export BUFFER_PORTS_ARGS      = -buffer_cell sky130_fd_sc_hd__buf_1
export CTS_BUF_LIST           = sky130_fd_sc_hd__clkbuf_4
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LDO_CTRL_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------
# Plain fill only, so that no device is added after synthesis.
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
