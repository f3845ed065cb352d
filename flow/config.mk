# DESIGN
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow would hand ABC the SDC's period in ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# CORNERS
# The kit has no ss file between 1.60 V and 1.76 V nor an ff file between
# 1.76 V and 1.95 V, so each corner takes the nearest supply outside the
# 1.7 to 1.9 V range. Of the two temperatures at that supply, -40 C leaves
# less setup slack at ss and less hold slack at ff on this design than 100 C.
PDK_ROOT ?= /opt/pdk
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The period leaves ample setup slack, so hold is repaired to 1 ns at the fast
# corner rather than to zero.
export HOLD_SLACK_MARGIN = 1.0

# FLOORPLAN
# At 50 um square the core is crossed by met4 and met5 straps of both
# supplies, and the cells fill about half of it.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
