export LUNWL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export LUNWL_ROOT := $(abspath $(LUNWL_FLOW)/..)

export DESIGN_NAME = lunwl_ctrl
export PLATFORM = ihp-sg13g2

# SystemVerilog through Yosys' built-in slang frontend
export VERILOG_FILES = $(LUNWL_ROOT)/rtl/lunwl_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LUNWL_FLOW)/lunwl_ctrl.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export LUNWL_SDC = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 holds on the clock tree too. A buffer distance
# of 100 um left the root driving all 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The SDC is sourced again once the tree is built, so that timing is
# repaired with propagated clocks in place of the stock CTS repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LUNWL_FLOW)/post_cts.tcl

# The platform's tracks miss the cell grid.
export MAKE_TRACKS = $(LUNWL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LUNWL_FLOW)/fastroute.tcl

# decap cells left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal fill
export USE_FILL = 1

export NUM_CORES = 2
