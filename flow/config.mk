# gt_seq flow configuration
# OpenROAD-flow-scripts, sky130hd; read through DESIGN_CONFIG by flow/run.sh

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = gt_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/gt_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, each repaired by the flow; the operating range is 1.62 to 1.98 V, 0 to 70 C
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired to 0.1 ns above zero, at both corners
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# 16 flops, the clock gate and ~100 gates (~950 um^2 after synthesis) in a 60.7 x 59.8 um core
# (rows of 2.72 um, sites of 0.46 um)
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 4.6 5.44 65.32 65.28
export PLACE_DENSITY = 0.5

# CTS as the flow's default, without dummy loads (a dummy's output is a net with no wire, which
# sign-off timing would find unannotated)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# fixed seed, two cores
export OR_SEED   = 7
export NUM_CORES = 2
