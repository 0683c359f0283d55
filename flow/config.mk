# ==============================================================================
# config.mk : ORFS configuration of the SAR logic
# ==============================================================================

export DESIGN_NAME     = sar
export DESIGN_NICKNAME = sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SELBIAS_ROOT)/logic/sar.sv
export SDC_FILE      = $(SELBIAS_ROOT)/flow/sar.sdc

# Yosys' own reader is kept over slang. It keeps the reset of the clock-gate
# latch, which then maps onto sg13g2_dllrq_1 with clk on its gate, whereas
# slang folds the reset into the gate and puts a NAND into the clock path.

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The kit's Liberty limits every fanout to 8, clock nets included.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the
# cells' own pitches. Decap cells are left out of the fill.

export MAKE_TRACKS   = $(SELBIAS_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SELBIAS_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(SELBIAS_ROOT)/flow/corners.tcl
