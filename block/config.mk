# OpenROAD-flow-scripts configuration of rh_acc8 on ihp-sg13g2 (make block).
# The flow reads the committed LEF and Liberty of the rh cells and the GDS
# that make cells builds from their layout, and places the cells at 60% core
# utilisation or more in the 82 by 79 um die of block/common.mk.
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
RH_CELLS := $(sort $(notdir $(wildcard $(RH_ROOT)/cells/rh_*)))

export DESIGN_NAME = rh_acc8
export DESIGN_NICKNAME = rh_acc8
export VERILOG_FILES = $(RH_ROOT)/block/rh_acc8.v

# The platform builds its Liberty lists from ADDITIONAL_TYP_LIBS and
# ADDITIONAL_SLOW_LIBS and does not read ADDITIONAL_LIBS (design review DR1).
export ADDITIONAL_LEFS = $(RH_CELLS:%=$(RH_ROOT)/views/lef/%.lef)
export ADDITIONAL_TYP_LIBS = $(RH_ROOT)/views/lib/rh_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(RH_ROOT)/views/lib/rh_ss_1p08V_125C.lib
export ADDITIONAL_GDS = $(RH_CELLS:%=$(RH_ROOT)/build/gds/%.gds)

# Power first, then dont_touch on every rh instance (DR1, DR15).
export PRE_FLOORPLAN_TCL = $(RH_ROOT)/block/pre_floorplan.tcl
