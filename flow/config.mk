# ----------------------------------------------------------------------------
# config.mk - ORFS settings for the sequencer on sky130hd
# ----------------------------------------------------------------------------
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(GWABS_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GWABS_ROOT)/flow/constraint.sdc

# corners
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v65.lib

# cells
# The set flops take 3.3 to 4.1 ns from clock to Q at the slow corner against
# 1.7 ns for dfrtp_1, so dis is held in a reset flop and inverted.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 \
    sky130_fd_sc_hd__dfstp_4 sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
    sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# floorplan and placement
# Port buffers cost 0.6 ns of the 3 ns output budget at the slow corner, so
# the output flops drive their ports.
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60
export DONT_BUFFER_PORTS = 1

# clock and repair
# The tree builder always inserts two buffer levels, 1.0 to 1.1 ns at the
# slow corner, which left dis 0.4 ns short. The 15 flops sit within 40 um and
# take the clock straight from the port, like the comparator and the clock
# generator.
export PRE_CTS_TCL        = $(GWABS_ROOT)/flow/no_tree.tcl
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2

# per-corner slack after extraction
export POST_FINAL_REPORT_TCL = $(GWABS_ROOT)/flow/corners.tcl
