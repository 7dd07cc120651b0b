# Tias logic through the stock OpenROAD-flow-scripts flow, platform ihp-sg13g2.
# TIAS_ROOT (the project's root) is set by flow/run.py.
export DESIGN_NAME     = tias_logic
export DESIGN_NICKNAME = tias_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(TIAS_ROOT)/rtl/*.sv))
export SDC_FILE           = $(TIAS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners in every step's timing and repair
export CORNERS = slow fast

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# clock tree: the Liberty fanout limit of 8 binds the leaves; a buffer distance for the root
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# tracks on the cells' grid (0.48 x, 0.42 y on Metal1 to Metal5), global-route adjustment 0.3
export MAKE_TRACKS   = $(TIAS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TIAS_ROOT)/flow/fastroute.tcl

# filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
