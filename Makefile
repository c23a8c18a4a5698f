PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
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

.PHONY: all cells views klvs hardening extract liberty verilog characterisation datasheets truth check tests clean \
	block block-sim block-sta block-kit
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

# The block rh_acc8 (block/): its testbench on the RTL with the cells' Verilog
# views, the flow from synthesis to the final GDS in build/block with its logs,
# and OpenSTA on the routed block at tt and ss with the hand sum of its carry
# chain. The flow reads the committed LEF and Liberty and the built GDS.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
BLOCK_SRC := block/common.mk block/constraint.sdc block/pdn.tcl
BLOCK_FINAL := 6_final.odb 6_final.gds 6_final.v 6_final.sdc 6_final.spef

block-sim:
	tclsh block/sim.tcl block/rh_acc8.v block/rh_acc8_tb.v $(CELLS:%=views/verilog/%.v)

# $(1): folder, $(2): configuration, $(3): design
define block_flow
	@test -f $(FLOW_HOME)/Makefile || { echo "block: no OpenROAD-flow-scripts in $(FLOW_HOME)"; exit 1; }
	@rm -rf $(1) && mkdir -p $(1)
	cd $(1) && TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath $(2)) WORK_HOME=$(abspath $(1)) NUM_CORES=2 > flow.log 2>&1 \
		|| { tail -20 $(abspath $(1))/flow.log; echo "block: the flow of $(3) failed; its log is $(1)/flow.log"; exit 1; }
	cp $(BLOCK_FINAL:%=$(1)/results/ihp-sg13g2/$(3)/base/%) $(1)/
	@grep -A25 '^Log  ' $(1)/flow.log | tail -21
endef

# $(1): folder, $(2): design, $(3): Liberty files besides the kit's
define block_sta
	@for corner in tt ss; do \
		case $$corner in tt) kit=$(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib;; ss) kit=$(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib;; esac; \
		extra=""; for lib in $(3); do case $$lib in *_$${corner}_*) extra="$$extra $$lib";; esac; done; \
		STA_RESULTS=$(1) STA_DESIGN=$(2) STA_CORNER=$$corner STA_LIBS="$$kit$$extra" \
		STA_OUT=$(1)/sta_$$corner.txt STA_CHAIN=$(1)/chain_$$corner.rpt \
		sta -no_init -no_splash -exit block/sta.tcl || exit 1; \
		tclsh block/handsum.tcl $(1)/sta_$$corner.txt $(1)/chain_$$corner.rpt $(1)/6_final.v $(1)/6_final.spef $$kit$$extra || exit 1; \
	done
endef

block: build/block/6_final.gds block-sta

build/block/6_final.gds: block/rh_acc8.v block/config.mk block/pre_floorplan.tcl $(BLOCK_SRC) \
		$(LEF) views/lib/rh_tt_1p20V_25C.lib views/lib/rh_ss_1p08V_125C.lib $(GDS)
	$(call block_flow,build/block,block/config.mk,rh_acc8)

block-sta: build/block/6_final.gds
	$(call block_sta,build/block,rh_acc8,views/lib/rh_tt_1p20V_25C.lib views/lib/rh_ss_1p08V_125C.lib)

# the comparison, for doc/block.rst; not run in CI
block-kit: block/rh_acc8_kit.v block/config_kit.mk $(BLOCK_SRC)
	tclsh block/sim.tcl -rundir build/blocksim_kit -define RH_ACC8_KIT block/rh_acc8_kit.v block/rh_acc8_tb.v
	$(call block_flow,build/block_kit,block/config_kit.mk,rh_acc8_kit)
	$(call block_sta,build/block_kit,rh_acc8_kit,)

tests: cells characterisation
	tclsh tests/all.tcl

check:
	tclsh tests/check.tcl

clean:
	rm -rf build
