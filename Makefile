PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS = 1

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(sort $(notdir $(wildcard cells/rh_*)))
TEMPLATE := layout/template.tcl layout/make_cell.tcl rules/hardening.tcl rules/read.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=views/lef/%.lef)

.PHONY: all cells views klvs check tests clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells views klvs

cells: $(GDS)

build/gds/%.gds: cells/$$*/$$*.tcl cells/$$*/$$*.cdl $(TEMPLATE)
	@mkdir -p build/log
	@rm -f build/gds/$*.gds build/mag/$*.mag build/lef/$*.lef
	RH_CELL=$* $(MAGIC) layout/make_cell.tcl < /dev/null > build/log/magic_$*.log 2>&1 \
		|| { tail -5 build/log/magic_$*.log; exit 1; }
	@test -s build/gds/$*.gds -a -s build/mag/$*.mag -a -s build/lef/$*.lef \
		|| { echo "make cells: $* wrote no GDS, .mag or LEF"; exit 1; }

build/lef/%.lef: build/gds/%.gds
	@test -s $@

# the committed views, refreshed from the build; CI never runs this
views: $(LEF)

views/lef/%.lef: build/lef/%.lef
	@mkdir -p views/lef
	cp $< $@

klvs: cells
	tclsh lvs/klvs.tcl $(CELLS)

tests: cells
	tclsh tests/all.tcl

check:
	tclsh tests/check.tcl

clean:
	rm -rf build
