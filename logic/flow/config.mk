# The logic of daptrim in the kit's stock OpenROAD flow (ORFS), timed at its slow and fast corners.
export DESIGN_NAME = dac_logic
export DESIGN_NICKNAME = dac_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DAPTRIM_ROOT)/rtl/dac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DAPTRIM_ROOT)/logic/flow/constraint.sdc
# the SDC again under a name of our own, for the final timing script
export DAPTRIM_SDC = $(DAPTRIM_ROOT)/logic/flow/constraint.sdc

# repair and time at both corners, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 52 cells in a core just large enough for the platform's power ring and straps (75.6 um pitch)
export DIE_AREA = 0 0 160 160
export CORE_AREA = 30 30 130 130
export PLACE_DENSITY = 0.6

# one thread, beside the other benches
export NUM_CORES = 1

# the kit's clock tree limits (fanout 8)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1
