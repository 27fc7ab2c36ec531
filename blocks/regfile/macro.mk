# regfile with jl_array4x8 as a macro
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NICKNAME = regfile_macro
export VERILOG_DEFINES = -DJOLATCH_ARRAY
export ADDITIONAL_LEFS = $(ROOT)/lef/jl_array4x8.lef
export ADDITIONAL_GDS = $(ROOT)/build/gds/jl_array4x8.gds
export ADDITIONAL_LIBS = $(ROOT)/lib/jl_array4x8_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ROOT)/lib/jl_array4x8_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
                        $(ROOT)/lib/jl_array4x8_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
                        $(ROOT)/lib/jl_array4x8_fast_1p32V_m40C.lib
export MACRO_PLACEMENT_TCL = $(BLOCK)/place_macro.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK)/keep.tcl
