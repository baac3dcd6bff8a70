# Moipul logic on sky130hd

export DESIGN_NAME = moipul_logic
export DESIGN_NICKNAME = moipul_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(MOIPUL_ROOT)/rtl/moipul_logic.sv
export SDC_FILE = $(MOIPUL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Seven registers and a few gates fit a 40 um core with room for the ports.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.40

# Repair at both sign-off corners at once. The kit has no view at 1.71 V and
# 85 C or at 1.89 V and -20 C, so the nearest views beyond them are used.
CELL_LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
