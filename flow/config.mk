# ======================================================================
# config.mk  Sequencer settings for the stock OpenROAD flow
# ======================================================================

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------
# Read the netlist of mk/seq.mk, which the transistor decks simulate, in place of the flow's own
# synthesis; the flow still requires VERILOG_FILES, and reads it no further
export DESIGN_NAME         = nv_seq
export DESIGN_NICKNAME     = nv_seq
export PLATFORM            = sky130hd
export VERILOG_FILES       = $(NAVELA_ROOT)/rtl/nv_seq.sv
export SYNTH_NETLIST_FILES = $(NAVELA_ROOT)/build/seq/nv_seq.v
export SDC_FILE            = $(NAVELA_ROOT)/flow/nv_seq.sdc

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
# VLOGIC spans 1.62 to 1.98 V. Of the two ss views at 1.60 V, the one at -40 C is the slower on this
# netlist (2.90 against 2.73 ns on its longest path before layout), and ff at -40 C leaves the least
# hold slack.
NV_LIBERTY              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(NV_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES   = $(NV_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------
# 455 um2 of cells before the flow adds its own
export DIE_AREA         = 0 0 50 50
export CORE_AREA        = 5 5 45 45
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------
export NUM_CORES              = 2
export POST_SYNTH_TCL         = $(NAVELA_ROOT)/flow/tie_constants.tcl
export POST_FINAL_REPORT_TCL  = $(NAVELA_ROOT)/flow/corner_slack.tcl
