export DESIGN_NAME = dentx_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DENTX_ROOT)/rtl/dentx_seq.sv $(DENTX_ROOT)/rtl/prbs7.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DENTX_ROOT)/flow/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The flow times without the 5% derate of the reports, so it repairs to a margin.
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock power grid needs about 30 um of core for its met5 strap pair.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40
export PLACE_DENSITY = 0.5

# PLACE
# Inputs get buffers. The lane flip-flops drive their ports directly, because a
# buffer costs about 0.2 ns of the 1.0 ns budget at the slow corner.
export BUFFER_PORTS_ARGS = -inputs

# CLOCK TREE
export PRE_CTS_TCL = $(DENTX_ROOT)/flow/cts.tcl
