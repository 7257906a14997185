# ============================================================================
# config.mk        encoder settings for the stock flow on sky130hd
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = atrex_encoder
export DESIGN_NICKNAME    = atrex_encoder
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/atrex_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow drops SDC_FILE after synthesis, so the hooks read it by this name
export ENCODER_SDC        = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The supply spans 1.7 V to 1.9 V over -20 C to 85 C. Of the kit's files that
# bound it, ss at -40 C and 1.60 V is slower than ss at 100 C, and ff at
# -40 C and 1.95 V leaves less hold slack than ff at 100 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The core holds two met4 and two met5 power straps of the platform's grid
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.40

# Placement passes skipped to save time, on a block of about thirty cells
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# ----------------------------------------------------------------------------
# Buffers
# ----------------------------------------------------------------------------

# The converter's testbenches run every cell at transistor level, so the ports
# and the clock tree take the smallest buffers that meet timing. The defaults
# (delay cells at the ports, clkbuf_8 in the tree) cost about 90 more devices.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1
export CTS_BUF_LIST      = sky130_fd_sc_hd__clkbuf_2

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# Repair after the tree runs in the hook, once the SDC has set the clock
# propagated, so that hold is repaired against the tree's own latency
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/final_checks.tcl
