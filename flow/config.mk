# ---------------------------------------------------------------------------
# config.mk  controller in the OpenROAD flow, ihp-sg13g2 platform
# ---------------------------------------------------------------------------

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = logfoldsar_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/logfoldsar_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/logfoldsar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The Liberty files of both corners, the track and routing files and the
# run folder come from flow/run.py
export CORNERS = slow fast

# ===========================================================================
# Floorplan and placement
# ===========================================================================
# The power ring wants a core of 100 um or more, 20 um inside the die.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.55

# The block sits inside the analog top, so its ports get no buffers.
export DONT_BUFFER_PORTS = 1

# ===========================================================================
# Timing repair and clock tree
# ===========================================================================
export HOLD_SLACK_MARGIN = 0.05

# The tree is built for CLK alone.  CMP_READY reaches its seven registers
# through one gate, which a tree would only slow down, so the gate is sized
# before the tree instead (flow/ready_gate.tcl).  The Liberty fanout limit
# of 8 binds the tree too, and a tree with non-default rules stopped the
# repair after it (ODB-0445).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -apply_ndr none -clk_nets CLK
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/ready_gate.tcl

# Decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
