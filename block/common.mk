# Settings that rh_acc8 (block/config.mk) and its kit-only comparison
# (block/config_kit.mk) share on OpenROAD-flow-scripts' ihp-sg13g2 platform.
RH_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = ihp-sg13g2
export SDC_FILE = $(RH_ROOT)/block/constraint.sdc

# A 140 um die: the power ring takes about 17.5 um on each side. The core's
# lower left corner lies on the 0.48 um site grid in x and on the 3.78 um row
# grid in y, with 218 sites and 27 rows.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 17.76 18.90 122.40 120.96

# Fill cells alone: the kit's decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's own routing tracks (design review DR11).
