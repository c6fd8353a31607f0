FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = aalf_divider
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/aalf_divider.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the kit's Liberty (revision 0.1.4) in place of the platform's older copy, both extremes repaired together
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The stock grid lays one VDD and VSS pair of TopMetal1 stripes across the core's width and one of
# TopMetal2 across its height, 13.6 + 37.8 + 2.2 = 53.6 um each way (PDN-0185 below that), so the
# core is 112 sites by 15 rows. Its ring takes 16.5 um outside the core, rounded up to the track grid,
# and to a whole row at the bottom, where the core's corner snaps to rows counted from the die's origin.
export DIE_AREA = 0 0 87.36 92.4
export CORE_AREA = 16.8 18.9 70.56 75.6

# tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The figures come from flow/slack.tcl, so the flow's own metrics are skipped. Where an input gates
# the clock ahead of a -reference_pin, their report_checks -from never ends.
export SKIP_REPORT_METRICS = 1

# Fill goes in after detailed routing, which never checks it, so only the cells whose Metal1 is
# the two rails. Decap cells carry Metal1 into the row.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
