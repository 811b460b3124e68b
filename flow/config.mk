# trim register flow settings

export TRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = trim_register
export DESIGN_NICKNAME = trim_register
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_register.sv
export SDC_FILE = $(TRIM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair setup at the slow corner and hold at the fast one
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Leave room for the pins and the met4 and met5 power straps
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

export OR_SEED = 7
export NUM_CORES = 2
