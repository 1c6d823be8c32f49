# Stock sky130hd flow on the control logic
export DESIGN_NAME = dll_ctrl
export DESIGN_NICKNAME = dll_ctrl
export PLATFORM = sky130hd

# The behavioural clock gate is left out, and clock_gate.v maps its name onto the kit's cell.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/sky130_fd_sc_hd__dlclkp.sv,$(wildcard $(PROJECT_ROOT)/rtl/*.sv)) \
                       $(PROJECT_ROOT)/flow/clock_gate.v
export SDC_FILE = $(PROJECT_ROOT)/flow/dll_ctrl.sdc
export DLL_CTRL_SDC = $(SDC_FILE)

# Corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# The kit's adder cells ripple too slowly for the slow corner, so ABC builds the adders from gates.
# For the same reason ABC may not chain comparator carries through the majority cells, which take
# about 0.7 ns a bit at the slow corner. The platform appends its own list to this one.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS = sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# Floorplan
# Neighbouring cells left the detailed router with met1 shorts at their pins, so every cell gets
# one free site on each side.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Placement and repair effort
# Routability and timing modes of global placement and the repair after global routing cost most
# of the flow's CPU time on a block this small, so they are left out. The flow runs on one thread,
# because a second thread adds about a tenth to the CPU time of routing and leaves the routed
# result exactly as it was.
export NUM_CORES = 1
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_END_ITERATION = 16

# Clock tree
# The tree drives about 20 ungated flip-flops and two clock gates on clk_logic, and 60 on pclk, all
# switching in lock. The kit's largest clock buffers drew most of the logic's power there.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# Timing repair after the tree
# The repair works to 0.3 ns of setup slack, because paths it leaves at a few ps on placement
# parasitics come out negative once routed.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.3
