TAC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TAC_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tac_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(TAC_FLOW)/../rtl/tac_seq.sv
export SDC_FILE      = $(TAC_FLOW)/constraint.sdc
# the platform's half adders make a slow ripple of the 4-bit count
export ADDER_MAP_FILE :=

# the flow can't read the period from the SDC, where it is a variable
export ABC_CLOCK_PERIOD_IN_PS = 2000

# repair against the two corners that the timing report judges
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TAC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TAC_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.70

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# let repair change a cell's footprint, which the platform forbids
override export MATCH_CELL_FOOTPRINT = 0

export PRE_CTS_TCL = $(TAC_FLOW)/pre_cts.tcl

# Output budgets count from the mean clock arrival, so the SDC is read again
# once the clocks are built and timing is repaired there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TAC_FLOW)/post_cts.tcl
export TAC_SDC      = $(SDC_FILE)
