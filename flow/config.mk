# menflat logic on the stock ihp-sg13g2 flow

export DESIGN_NAME = menflat_logic
export DESIGN_NICKNAME = menflat_logic
export PLATFORM = ihp-sg13g2

export MENFLAT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(sort $(wildcard $(MENFLAT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MENFLAT_ROOT)/flow/menflat_logic.sdc

# The SDC path again under a name of our own: SDC_FILE is unset by the time POST_CTS_TCL runs.
export MENFLAT_SDC = $(SDC_FILE)

# slow and fast corners, repaired together
export CORNERS = slow fast

# Floorplan and placement. At 55% and 70% the router carried one violation through nine
# iterations before it cleared, so the core is left at 45%, and at a density of 0.65 the
# logic with the 128-cycle start wait did the same at 45%.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# Liberty caps fanout at 8, clock nets included, so leaves take 8 sinks at most. The
# H-tree over this small core has 18 um segments, and at 100 um between buffers its root
# drove all 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 30

# Repair after the tree with the port budgets re-read against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MENFLAT_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Tracks on the cells' grid, which the platform's tracks miss
export MAKE_TRACKS = $(MENFLAT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MENFLAT_ROOT)/flow/fastroute.tcl

# fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Map for the fastest clock, the divide-by-16 tap.
export ABC_CLOCK_PERIOD_IN_PS = 3200
