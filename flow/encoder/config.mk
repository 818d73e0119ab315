# Encoder on the stock sky130hd flow; PROJECT_ROOT comes from scripts/encoder_flow.py
export DESIGN_NAME = encoder
export DESIGN_NICKNAME = chronosettle_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/encoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/encoder/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stage runs from 1.7 to 1.9 V and -20 to 85 C. The slow view (1.60 V, 100 C) and the
# fast view (1.95 V, -40 C) lie outside that range on either side.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 40 cells: a 50 um core still takes one strap of each upper power layer
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.3

# one core, because the flow runs beside the simulations
export NUM_CORES = 1
