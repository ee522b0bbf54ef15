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
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50

# TIMING REPAIR
# The tree's latency enters the port and crossing budgets, so setup and hold are repaired
# after the tree is built, with the constraints read again (post_cts.tcl).
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LUMIR_FLOW)/post_cts.tcl
