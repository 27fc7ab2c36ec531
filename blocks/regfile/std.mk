# regfile with sg13g2_stdcell only
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NICKNAME = regfile_std
