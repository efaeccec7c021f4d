# readout_seq on the stock flow, ihp-sg13g2
# SEQ_ROOT is the project's root, set by seq_flow.py.

export DESIGN_NAME     = readout_seq
export DESIGN_NICKNAME = readout_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/readout_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/readout_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Benches run side by side in CI.
export NUM_CORES = 2
