# regfile flow settings of both builds
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK := $(ROOT)/blocks/regfile

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = regfile
export VERILOG_FILES = $(BLOCK)/regfile.v
export SDC_FILE = $(BLOCK)/regfile.sdc
export JOLATCH_SDC = $(ROOT)/lib/jolatch.sdc

# Size both cores by utilisation, with the same margin and the array's one-row keep-out as halo
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4.8
export PLACE_DENSITY = 0.55
export MACRO_PLACE_HALO = 3.78 3.78
export PDN_TCL = $(BLOCK)/pdn.tcl

# Repair at the slow and the fast corner
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Fill with fill cells only, because the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
