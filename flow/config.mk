FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sadrim_cal
export DESIGN_NICKNAME = sadrim_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/sadrim_cal.sv
export SDC_FILE = $(FLOW_DIR)sadrim_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC's first period is CKCAL's; synthesis must aim at the divided clock.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.6

export NUM_CORES = 2
