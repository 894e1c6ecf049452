# ---------------------------------------------------------------------------
# config.mk   ORFS configuration of the range controller
# ---------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = dalia_ctrl
export PLATFORM    = ihp-sg13g2

# Sources
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/dalia_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's grid puts TopMetal1 stripes 13.6 um into the core, and
# pdngen refused cores of 40 um and 50 um for them (PDN-0185).
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5

# Clock tree
# Liberty limits every net to a fanout of 8, the clock included, so the
# leaves are clustered by 8 and the root gets buffers at a set distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so these lie on it. Global
# routing holds back 30 % of each layer for the detailed router.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill
# Filler cells only. Decap cells placed after detailed routing can break
# the routed layout's rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
