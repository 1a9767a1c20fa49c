# Edeon input registers, ORFS design configuration

# Paths from flow/front_flow.sh: FRONT_NETLIST, FRONT_SDC, FRONT_PRE_CTS, FRONT_POST_CTS

export DESIGN_NAME = edeon_front
export DESIGN_NICKNAME = edeon_front
export PLATFORM = sky130hd

# Gated netlist from logic/edeon_front.tcl; the stock synthesis has no clock gating
export SYNTH_NETLIST_FILES = $(FRONT_NETLIST)
export SDC_FILE = $(FRONT_SDC)

# Slow and fast Liberty, repaired together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan: 25 cells before repair
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FRONT_POST_CTS)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repeatable runs
export OR_SEED = 7
export NUM_CORES = 2

# Outputs drive the core directly; an output buffer would cost 0.28 ns at ss
export BUFFER_PORTS_ARGS = -inputs
# Tree behind the clock gate only; see flow/edeon_front_pre_cts.tcl
export PRE_CTS_TCL = $(FRONT_PRE_CTS)
