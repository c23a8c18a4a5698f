PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT
export OMP_NUM_THREADS = 1

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := $(sort $(notdir $(wildcard cells/rh_*)))
TEMPLATE := layout/template.tcl layout/make_cell.tcl rules/hardening.tcl rules/read.tcl
CHAR := char/characterise.tcl char/cell.tcl char/liberty.tcl char/libread.tcl char/ngspice.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=views/lef/%.lef)
LIBS := build/lib/rh_tt_1p20V_25C.lib build/lib/rh_ss_1p08V_125C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
MODELS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
DATASHEETS := $(CELLS:%=build/datasheets/%.md) $(CELLS:%=build/datasheets/%.png)

.PHONY: all cells views klvs hardening extract liberty verilog characterisation datasheets truth check tests clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells views klvs hardening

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

# netlists of signoff extract: the cells, and the kit inverter of the input edge
extract: build/extracted/stamp

build/extracted/stamp: $(GDS)
	@mkdir -p build/extracted
	signoff extract signoff/rh.toml $(CELLS) sg13g2_inv_1
	@touch $@

build/char/driver.toml: build/extracted/stamp char/driver.tcl char/ngspice.tcl $(CHAR)
	tclsh char/driver.tcl build/extracted/sg13g2_inv_1.spice signoff/rh.limits.toml $@

# the two corners run side by side, each in one ngspice session
liberty: build/extracted/stamp
	$(MAKE) --no-print-directory -j2 $(LIBS)

build/lib/rh_%.lib: build/extracted/stamp char/driver.toml $(CHAR) $(MODELS) $(CELLS:%=build/lef/%.lef)
	tclsh char/characterise.tcl -corner $(firstword $(subst _, ,$*)) -out $@ $(CELLS)

verilog: $(VERILOG)

build/verilog/%.v: build/lib/rh_tt_1p20V_25C.lib cells/$$*/$$*.v char/verilog.tcl char/libread.tcl
	tclsh char/verilog.tcl $< cells/$*/$*.v $@

# datasheets of the committed views, so that CI can rebuild and compare them
build/datasheets/%.md: views/lib/rh_tt_1p20V_25C.lib views/lib/rh_ss_1p08V_125C.lib views/lef/%.lef \
		char/datasheet.tcl char/libread.tcl
	tclsh char/datasheet.tcl -out build/datasheets $*

build/datasheets/%.png: build/gds/%.gds char/picture.py
	$(PYTHON_EXE) char/picture.py $< $* $@

characterisation: build/char/driver.toml liberty verilog $(DATASHEETS)

datasheets: $(DATASHEETS)
	@mkdir -p doc/datasheets
	cp $(DATASHEETS) doc/datasheets/

# The committed views, refreshed from the build; CI never runs this. A new
# input edge is committed first, because the Liberty is made with it.
views: cells build/char/driver.toml
	@cmp -s build/char/driver.toml char/driver.toml || cp build/char/driver.toml char/driver.toml
	$(MAKE) --no-print-directory liberty verilog
	@mkdir -p views/lef views/lib views/verilog
	cp $(CELLS:%=build/lef/%.lef) views/lef/
	cp $(LIBS) views/lib/
	cp $(VERILOG) views/verilog/
	$(MAKE) --no-print-directory datasheets

klvs: cells
	tclsh lvs/klvs.tcl $(CELLS)

hardening: cells
	tclsh rules/hardening_check.tcl $(CELLS)

# Table 1 of the alternative-logic paper through the committed Verilog views
truth: views/verilog/rh_fa_1.v views/verilog/rh_xor2_1.v tests/truth/truth.tcl tests/truth/truth_tb.v
	tclsh tests/truth/truth.tcl tests/fixtures/alternative_logic_table1.txt views/verilog/rh_fa_1.v views/verilog/rh_xor2_1.v

tests: cells characterisation
	tclsh tests/all.tcl

check:
	tclsh tests/check.tcl

clean:
	rm -rf build
