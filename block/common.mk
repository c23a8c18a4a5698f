# Settings that rh_acc8 (block/config.mk) and its kit-only comparison
# (block/config_kit.mk) share on OpenROAD-flow-scripts' ihp-sg13g2 platform.
RH_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM = ihp-sg13g2
export SDC_FILE = $(RH_ROOT)/block/constraint.sdc

# The core holds 123 sites by 15 rows (59.04 by 56.70 um, 3347.6 um2), so
# that the cells sit at 60% core utilisation or more (design review DR29),
# 70% with the 2353 um2 of cells the flow reports after routing. The figure
# is the "Design area" line of 5_2_route.log, which leaves out the fill
# cells. When the cells change,
# divide their area by the utilisation wanted and by 1.8144 um2 (one site by
# one row), and set about that many sites in all, some eight to a row for a
# square core.
CORE_SITES := 123
CORE_ROWS := 15

# The ring of block/pdn.tcl lies within 8.4 um of the core. A margin of 24
# sites (11.52 um) and 3 rows (11.34 um) on every side leaves 3 um outside
# it for the pins and keeps the core's lower left corner on the site and row
# grid (DR11): a die of 82.08 by 79.38 um, the core from (11.52, 11.34) to
# (70.56, 68.04).
MARGIN_SITES := 24
MARGIN_ROWS := 3
floorplan = $(shell awk 'BEGIN { \
	x0 = $(MARGIN_SITES) * 0.48; y0 = $(MARGIN_ROWS) * 3.78; \
	x1 = x0 + $(CORE_SITES) * 0.48; y1 = y0 + $(CORE_ROWS) * 3.78; \
	if ("$(1)" == "die") printf "0 0 %.2f %.2f", x1 + x0, y1 + y0; \
	else printf "%.2f %.2f %.2f %.2f", x0, y0, x1, y1 }')
export DIE_AREA := $(call floorplan,die)
export CORE_AREA := $(call floorplan,core)
export PDN_TCL = $(RH_ROOT)/block/pdn.tcl

# Global placement aims a fifth of the way from the placer's own lower bound
# to full density, so that its target follows the cells as they grow. The
# platform's fixed 0.65 would lie below that lower bound at this density.
export PLACE_DENSITY_LB_ADDON = 0.2

# Fill cells alone: the kit's decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's own routing tracks (design review DR11).
