export DESIGN_NAME = lumir_top
export DESIGN_NICKNAME = lumir
export PLATFORM = sky130hd

LUMIR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LUMIR_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(LUMIR_FLOW)/../rtl/*.sv))
export SDC_FILE = $(LUMIR_FLOW)/constraints.sdc
export LUMIR_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its periods through variables, which the flow's own period lookup can't read.
# abc aims at clk4, the fastest clock.
export ABC_CLOCK_PERIOD_IN_PS = 4800

# The kit's adder cells turn every counter into a ripple chain of half adders, too slow for clk4
# at the slow corner, so abc builds the adders from gates.
export ADDER_MAP_FILE =

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LUMIR_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LUMIR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# Against 35% and 0.50, the looser core took the flow's CPU from 876 to 735 s (both on 4 threads),
# with fewer violations in the router's first pass (1192 against 1445) and more setup slack.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.40

# With the default margin of 1 um, a port on met3 reached the via stack under the met4 stripe on
# the core's edge, and the detailed router can't move either of them.
export CORE_MARGIN = 4

# TIMING REPAIR
# The tree's latency enters the port and crossing budgets, so setup and hold are repaired
# after the tree is built, with the constraints read again (post_cts.tcl).
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LUMIR_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(LUMIR_FLOW)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LUMIR_FLOW)/pre_global_route.tcl
export POST_GLOBAL_ROUTE_TCL = $(LUMIR_FLOW)/post_global_route.tcl

# One access point a pin, where the router's default looks for three, takes pin access from
# 7 to 2 CPU minutes and makes each routing iteration cheaper as well.
export DETAILED_ROUTE_ARGS = -min_access_points 1 -droute_end_iter 64 -verbose 1

# REPORTS
# The bench times the routed design itself, so the stages' metric reports are skipped.
export SKIP_REPORT_METRICS = 1
