# ---------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for kc_logic
# ---------------------------------------------------------------------------

KC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KC_ROOT := $(abspath $(KC_FLOW)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export PLATFORM        = asap7
export DESIGN_NAME     = kc_logic
export DESIGN_NICKNAME = kc_logic
export VERILOG_FILES   = $(sort $(wildcard $(KC_ROOT)/rtl/*.sv))
export SDC_FILE        = $(KC_FLOW)/constraint.sdc

# Low-threshold cells, as in the analog blocks
export ASAP7_USE_VT    = LVT

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# Synthesis maps against the slow library. The platform would otherwise map
# against the fast one, which hides the slow corner's setup paths.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# One site of padding each side keeps neighbouring pins apart, which cuts
# the router's pin access about threefold; the higher density makes room
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PLACE_DENSITY     = 0.70

# ---------------------------------------------------------------------------
# Timing repair and reports
# ---------------------------------------------------------------------------

# ps, as every time on this platform
export HOLD_SLACK_MARGIN     = 20

export POST_FINAL_REPORT_TCL = $(KC_FLOW)/corner_report.tcl
