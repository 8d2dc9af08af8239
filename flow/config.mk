DESIGN ?= kr_top

export DESIGN_NAME = $(DESIGN)
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(abspath $(DESIGN_DIR)/../rtl)/kr_*.sv))
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# TIMING
export CORNERS = slow fast
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's track script puts the lower metals off the 0.48 x 3.78 um site, which slows detailed routing.
# FASTROUTE_TCL is read at floorplan, so a change to it needs a rerun from floorplan.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/detail_route.tcl
# Metal5 carried under 1% of the wiring, and a fifth layer enlarges every routing search.
export MAX_ROUTING_LAYER = Metal4

# FILL
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# RUN COST
# The stage reports and the IR-drop analysis feed none of the flow's figures, so they are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
