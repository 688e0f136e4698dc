PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT ?= /opt/pdk
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = brz_sequencer
export DESIGN_NICKNAME = brz_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/brz_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc

# The kit has no Liberty at 1.98 V. Setup is repaired and timed at
# ss_n40C_1v60, which is slower than the slow corner of the specification,
# and hold at ff_n40C_1v95.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The core is set by hand. A utilisation target makes it narrower than the
# 27.2 um pitch of the met5 straps for so few cells, and pdngen then stops.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

export HOLD_SLACK_MARGIN = 0.1
