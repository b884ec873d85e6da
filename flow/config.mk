# ==============================================================================
# config.mk   Stock-flow configuration of wake_sequencer
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = wake_sequencer
export DESIGN_NICKNAME    = wake_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Repair against the kit's own slow and fast views, the ones timed after
# routing, in place of the platform's older copies.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The stock power grid sets the size. Its TopMetal1 straps do not fit the
# 40 um core that the cells alone would fill to 30 % (PDN-0185).
export DIE_AREA      = 0 0 96 96
export CORE_AREA     = 17.5 17.5 78.5 78.5
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Liberty allows a fanout of 8, on the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Hold is repaired to 100 ps at both corners, ahead of the extracted timing.
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------

# Plain fillers only. The platform's list adds decap cells, whose transistors
# the sequencer's own netlist does not hold.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
