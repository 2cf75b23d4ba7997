# ============================================================================
# config.mk : stock OpenROAD flow settings of abidqs_byte
# ============================================================================

export DESIGN_NAME     = abidqs_byte
export PLATFORM        = sky130hd

# Sources
# run.sh exports the source list of rtl/Makefile, so a restructured rtl/
# goes through unchanged.
export VERILOG_FILES   = $(ABIDQS_SOURCES)
export SDC_FILE        = $(ABIDQS_SDC)

# Synthesis
export SYNTH_HDL_FRONTEND = slang
# Known to keep sky130hd adders off slow ripple chains (not compared here).
export SYNTH_ARGS      = -noabc

# Corners
# ss_n40C_1v60 is slower than ss_100C_1v60: sky130hd shows temperature
# inversion at 1.60 V, and the block after the clock tree had -9.75 ns of
# setup slack with it against -7.28 ns. Both lie below the specification's
# 1.71 V.
# ff_n40C_1v95 is the faster ff view for hold (above 1.89 V, below 0 C):
# 0.100 ns of hold slack on the same block against 0.130 ns with
# ff_100C_1v95.
LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# 40% leaves room for the hold buffers and keeps routing easy.
export CORE_UTILIZATION  = 40
# Timing-driven global placement took 14 of the first 25 CPU minutes, so it
# is left out, and timing is repaired after the clock tree instead.
export GPL_TIMING_DRIVEN = 0

# Timing repair
# The worst path is always repaired, the other violating endpoints only up
# to a tenth, which keeps a block far from closure within 20 CPU minutes.
export TNS_END_PERCENT        = 10
# Hold is repaired with 100 ps over the fast corner, so that the routed
# parasitics do not eat it.
export HOLD_SLACK_MARGIN      = 0.1
# Timing is repaired in post_cts.tcl instead, after the SDC is read again
# with the clock tree built (propagated clocks and the derate as written).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ABIDQS_FLOW)/post_cts.tcl

# Run
# Two threads, the budget of the flow bench.
export NUM_CORES       = 2
# Fixed seed for detailed routing, the flow's only random choice.
export OR_SEED         = 1
