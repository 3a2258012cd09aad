# ============================================================================
# wake_seq.mk                  ORFS design configuration of wake_seq
# ============================================================================

WAKE_SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WAKE_SEQ_ROOT := $(abspath $(WAKE_SEQ_FLOW)/..)
HD_LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

# OPENROAD_CLKGATE selects the integrated clock gate in the RTL and in the
# platform's CLKGATE_MAP_FILE, which the flow reads beside the sources
export VERILOG_FILES   = $(WAKE_SEQ_ROOT)/rtl/wake_seq.sv
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE        = $(WAKE_SEQ_FLOW)/wake_seq.sdc

# SDC_FILE is unset by the clock tree step, so post_cts.tcl reads this one
export WAKE_SEQ_SDC    = $(WAKE_SEQ_FLOW)/wake_seq.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The core holds two met4 and two met5 straps of the stock grid
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.40

# ----------------------------------------------------------------------------
# Repair
# ----------------------------------------------------------------------------

# Timing repair after the tree runs in post_cts.tcl, once the SDC has been
# read again with the tree built
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WAKE_SEQ_FLOW)/post_cts.tcl

export PRE_DETAIL_PLACE_TCL   = $(WAKE_SEQ_FLOW)/conb_padding.tcl
export PRE_CTS_TCL            = $(WAKE_SEQ_FLOW)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(WAKE_SEQ_FLOW)/conb_padding.tcl

# Detailed route seed
export OR_SEED = 1
