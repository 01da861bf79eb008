# tadc logic flow configuration

# Top and sources
# One setting names the top; every module in rtl/ but the co-simulation
# wrapper is read, so a new top there needs no other change here.
export FLOW_TOP ?= tadc_digital
export PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export DESIGN_NAME = $(FLOW_TOP)
export DESIGN_NICKNAME = tadc
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(filter-out %/tadc_cosim.sv,$(sort $(wildcard $(PROJECT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang

# Keep the selects' copy of the state registers apart from the work copy
# The slang front end names each kept instance's module after its path.
export SYNTH_KEEP_MODULES = tadc_state_copy$$tadc_digital.tracking.counter.select_copy

# Map against the slow corner, where the paths are longest
# ABC aims at 1.5 ns, short of the 2.5 ns period, to leave room for the
# clock tree's skew, the 5 % derate and the code's adder after the route.
export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 1500

# Constraints, read again after the clock tree under a name of our own
export SDC_FILE = $(PROJECT)/flow/tadc.sdc
export TADC_SDC = $(SDC_FILE)

# Slow and fast corners, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(PROJECT)/flow/pins.tcl

# Keep the step path's cells and nets as instantiated
# Port buffers would put a cell between each select and the core's input.
export TADC_KEEP = $(PROJECT)/flow/keep.tcl
export PRE_FLOORPLAN_TCL = $(TADC_KEEP)
export DONT_BUFFER_PORTS = 1

# Clock tree: the kit's fan-out of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 200
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(PROJECT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl

# Routing tracks on the cells' grid, and 30 % of each layer held back
# from global routing, which leaves the detailed router less to repair
export MAKE_TRACKS = $(PROJECT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0

# Placement without the resizer's timing-driven pass
# It stops on a net that reaches a kept pin (RSZ-3006 on the running flag
# into the direction flip-flop's reset) instead of leaving that pin alone.
export GPL_TIMING_DRIVEN = 0
