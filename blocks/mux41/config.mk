# mux41 flow configuration
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK := $(ROOT)/blocks/mux41

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = mux41
export DESIGN_NICKNAME = mux41

export VERILOG_FILES = $(BLOCK)/mux41.v
export SDC_FILE = $(BLOCK)/mux41.sdc
export JOLATCH_SDC = $(ROOT)/lib/jolatch.sdc

# Read the row cells from the project's views
ROW_CELLS = jl_latch4t_1 jl_tglatch_1 jl_tglatchr_1 jl_tgsel_1 jl_clkbuf_1 jl_clkbuf_2 jl_clkbuf_4
export ADDITIONAL_LEFS = $(foreach cell,$(ROW_CELLS),$(ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),$(ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(ROOT)/lib/jolatch_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ROOT)/lib/jolatch_typ_1p20V_25C.lib

# Repair at the slow and the fast corner, each with the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
                        $(ROOT)/lib/jolatch_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
                        $(ROOT)/lib/jolatch_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Size the core to 80 sites by 9 rows, with its corner on the 0.48 um by 0.42 um track grid
export DIE_AREA = 0 0 48.0 47.88
export CORE_AREA = 4.8 7.56 43.2 41.58
export PLACE_DENSITY = 0.55
export PDN_TCL = $(BLOCK)/pdn.tcl

# Route on the cells' own grid
export MAKE_TRACKS = $(BLOCK)/tracks.tcl
export FASTROUTE_TCL = $(BLOCK)/fastroute.tcl

# Keep the clock pairs as written. The resizer must not swap the drives of jl_clkbuf,
# which share a function, so no row cell is a choice for it.
export PRE_FLOORPLAN_TCL = $(BLOCK)/keep.tcl
export DONT_USE_CELLS = sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2 $(ROW_CELLS)

# Build no kit clock tree, then repair timing once the clocks are back
export PRE_CTS_TCL = $(BLOCK)/cts_off.tcl
export POST_CTS_TCL = $(BLOCK)/cts_on.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export MUX41_SDC = $(SDC_FILE)

# Fill with fill cells only, because the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
