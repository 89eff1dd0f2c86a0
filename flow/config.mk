# ---------------------------------------------------------------------------
# config.mk  ORFS design configuration of the time-gain sequencer
# ---------------------------------------------------------------------------
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ---- design ----
export DESIGN_NAME        = tgc_seq
export DESIGN_NICKNAME    = tgc_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(SEQ_FLOW_DIR)/../rtl/tgc_seq.sv)
export SDC_FILE           = $(SEQ_FLOW_DIR)/tgc_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- floorplan ----
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.65

# ---- corners ----
# The stock flow repairs one corner unless it is given both.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ---- clock tree ----
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs
# buffers along its way.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- routing ----
# The platform's tracks miss the cells' grid; these pitches follow it.
export MAKE_TRACKS        = $(SEQ_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(SEQ_FLOW_DIR)/fastroute.tcl

# The platform's decap cells are left out of the fillers.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- reports ----
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/corner_slack.tcl
