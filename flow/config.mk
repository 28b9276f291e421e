# =============================================================================
# config.mk  OpenROAD flow settings of the control logic
# =============================================================================
# DESIGN_CONFIG must be absolute, because the flow runs from its own folder.

ELACAS_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ELACAS_ROOT := $(abspath $(ELACAS_FLOW)/..)
ELACAS_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME         = elacas_ctrl
export PLATFORM            = sky130hd
export SYNTH_NETLIST_FILES = $(ELACAS_ROOT)/build/logic/elacas_ctrl.v
export SDC_FILE            = $(ELACAS_FLOW)/elacas_ctrl.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The kit has no view at 125 C or at 1.7 V. The slow corner is the ss view at
# 100 C and 1.6 V, below the stage's supply, and the fast one the ff view at
# -40 C and 1.95 V, above it.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(ELACAS_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(ELACAS_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
# Port buffers would stand between the drivers and their switches, so none
# are placed.

export DIE_AREA          = 0 0 60 60
export CORE_AREA         = 5 5 55 55
export DONT_BUFFER_PORTS = 1

# -----------------------------------------------------------------------------
# Hooks
# -----------------------------------------------------------------------------

export PRE_FLOORPLAN_TCL     = $(ELACAS_FLOW)/pre_floorplan.tcl
export PRE_CTS_TCL           = $(ELACAS_FLOW)/pre_cts.tcl
export POST_GLOBAL_ROUTE_TCL = $(ELACAS_FLOW)/post_global_route.tcl
export RUN_SCRIPT            = $(ELACAS_FLOW)/slack.tcl

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

export NUM_CORES = 1
export OR_SEED   = 1
