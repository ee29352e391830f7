export DESIGN_NAME = donvec_logic
export PLATFORM = sky130hd

flow_dir = $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(flow_dir)/../rtl/donvec_logic.sv
export SDC_FILE = $(flow_dir)/donvec_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# timing corners
# The product runs from 1.62 to 1.98 V and -40 to 85 C. At 1.60 V the cold library is the
# slower one for these paths (0.09 ns less setup slack than ss_100C_1v60). The fast library
# nearest 1.98 V is ff_n40C_1v95, which leaves 0.01 ns less hold slack than ff_100C_1v95.
kit_lib = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# set flops
# These are kept out because dfstp_4 alone takes about 1.6 ns from clock to Q at the slow corner.
# The dump lines come from reset flops with an inverter instead.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbb*

# port drive
# The flow keeps its buf_12 port buffers. Without them (DONT_BUFFER_PORTS, sizing only) the
# dfrtp_2 flops drive the 67 fF lines so slowly that in a move from one tail to the other both
# switches are off for 0.85 ns at ss, -40 C, and the recharge of the unit's common node pulls
# op or on down to 0.345 V. The netlist writer folds the buffers' fingers, so each costs the
# benches 6 devices rather than 32.

# clock
# TritonCTS puts at least two buffers on clk, about 0.55 ns at the slow corner, which the 1.5 ns
# steering budget can't carry. The hook that run.sh writes skips the tree, so the 24 flops
# take clk straight from its 100 ohm source.
export PRE_CTS_TCL = $(WORK_HOME)/skip_clock_tree.tcl
