# ==============================================================================
# config.mk  --  ORFS configuration of mdll_ctrl on sky130hd
# ==============================================================================
export DESIGN_NAME     = mdll_ctrl
export DESIGN_NICKNAME = mdll_ctrl
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(ROOT_DIR)/rtl/mdll_sync.sv \
                            $(ROOT_DIR)/rtl/mdll_div_counter.sv \
                            $(ROOT_DIR)/rtl/mdll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/mdll_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Repair sees both ends of the kit's Liberty at once, so hold is fixed at the
# fast corner and setup at the slow one.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.75

# ------------------------------------------------------------------------------
# Repair
# ------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired once, after the clock tree. The second repair on global
# routing's estimate is skipped to save CPU time in CI, and the logic_flow
# bench times the routed design with extracted parasitics.
export SKIP_INCREMENTAL_REPAIR = 1

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# Global routing has already found and stored every pin's access points, so
# the detailed router takes them from the database in place of a second pin
# access, which took a quarter of the flow's CPU time.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
