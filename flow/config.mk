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

# small die: 24 cells in a 30 x 30 um core (37% used); the grid's met4 and met5 straps need 29 um
export DIE_AREA      = 0 0 40 40
export CORE_AREA     = 4.6 5.44 34.5 35.36
export PLACE_DENSITY = 0.5

# fixed seed, two cores
export OR_SEED   = 7
export NUM_CORES = 2
