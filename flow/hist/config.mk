HIST_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HIST_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tac_hist
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(HIST_FLOW)/../../rtl/tac_hist.sv)
export SDC_FILE      = $(HIST_FLOW)/constraint.sdc

# the flow can't read the period from the SDC, where it is a variable
export ABC_CLOCK_PERIOD_IN_PS = 40000
# map for area, because the 40 ns period leaves room
export ABC_AREA = 1

# repair against the two corners that the timing report judges
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HIST_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HIST_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# A free site each side of every cell gives the router room to reach the pins
# of the small cells. Without it the detailed router takes three times as long
# clearing met1 shorts, and pin access ten times as long. The core grows to
# hold the padding.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing leaves half of met1 to the cells' own pins, because the
# detailed router otherwise spends several passes clearing met1 shorts.
export FASTROUTE_TCL = $(HIST_FLOW)/fastroute.tcl

# The tree fires once a frame, so small buffers and no dummy loads keep its
# power down, and the 40 ns period leaves room for the extra skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# Repair slew and load with a fifth in hand, because the extraction at the
# slow corner put some nets of small gates over their limits (up to 0.21 ns
# over 1.5 ns) that the flow's own estimate had passed.
export SLEW_MARGIN = 20
export CAP_MARGIN  = 20

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# let repair change a cell's footprint, which the platform forbids
override export MATCH_CELL_FOOTPRINT = 0

# Port budgets count from the mean clock arrival, so the SDC is read again
# once the tree is built and timing is repaired there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HIST_FLOW)/post_cts.tcl
export HIST_SDC     = $(SDC_FILE)

# skip the stage reports, because run.sh times and measures the layout itself
export SKIP_REPORT_METRICS = 1
