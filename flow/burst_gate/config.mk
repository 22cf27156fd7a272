# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the burst-gating counter
# ----------------------------------------------------------------------------
export DESIGN_NAME     = burst_gate
export DESIGN_NICKNAME = burst_gate
export PLATFORM        = ihp-sg13g2

export COUNTER_ROOT    = $(realpath $(DESIGN_DIR)/../..)
export VERILOG_FILES   = $(COUNTER_ROOT)/rtl/burst_gate.sv
export SDC_FILE        = $(DESIGN_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the hook after the clock tree, which
# sources the SDC again under this name.
export COUNTER_SDC     = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(DESIGN_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Corners and timing repair
# ----------------------------------------------------------------------------
# Repair at both Liberty corners, not only the typical one
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing is repaired once, after the SDC has been read again with the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------
# Decap cells inserted as fill after routing break the DRC rules, so only
# plain fill cells are used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
