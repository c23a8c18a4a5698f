# OpenROAD-flow-scripts configuration of rh_acc8_kit, the kit-only
# comparison of rh_acc8 (make block-kit): the same floorplan and constraints,
# and no rh cell. In a probe on 2026-12-21 its 2591 um2 of cells filled 77%
# of the shared core and routed with no violation.
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NAME = rh_acc8_kit
export DESIGN_NICKNAME = rh_acc8_kit
export VERILOG_FILES = $(RH_ROOT)/block/rh_acc8_kit.v

# the duplicate adder stays a second instance of its module
export SYNTH_KEEP_MODULES = rh_acc8_kit_add
