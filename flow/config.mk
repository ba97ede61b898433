# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of the SAR logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ---- Design -----------------------------------------------------------------
export DESIGN_NAME        = sar_logic
export DESIGN_NICKNAME    = sar_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/logic/sar_logic.sv
export SDC_FILE           = $(FLOW_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners ------------------------------------------------------------------
# Stock Liberty: slow 1.08 V 125 C and fast 1.32 V -40 C
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---- Floorplan ----------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ---- Clock tree ---------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing is repaired once the SDC has been read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export LOGIC_SDC          = $(SDC_FILE)

# ---- Finishing ----------------------------------------------------------------
# Decaps are left out of the fill, because those placed after detailed
# routing are not clean
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# The flow's own reports are skipped and flow/report.tcl times the routed
# design one corner at a time
export SKIP_REPORT_METRICS = 1
