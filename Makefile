# Sulvo: build the cell library, and check it.

PYTHON ?= python3
VENV := .venv
# run from this tree's sources, so that a copy of the project (a planted fault) builds with its own
SULVO := $(VENV)/bin/python -m sulvo.cli
PYTEST := $(VENV)/bin/python -m pytest
SIGNOFF := signoff
CELLS ?= XX2_1 MUX2T_1 MAJ3_1 CMPR42_1
JOBS ?= $(shell nproc)
CONFIG := signoff/sulvo.toml
LIMITS := signoff/sulvo.limits.toml
SCALING := SCALE14 SCALE28 SCALE42 SCALE56 PASS18 PASS20 PASS20S PASS26 PASS58
LIBRARIES := build/lib/sulvo_typ_1p20V_27C.lib build/lib/sulvo_slow_1p08V_125C.lib

# what every cell's build reads besides its netlist and library entry; the kit's rule file
# drops out when PDK_ROOT is unset, and sulvo then says so
SOURCES := $(VENV)/installed $(wildcard sulvo/*.py) tech/template.toml \
	$(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json)

.PHONY: all install layout extract lib views check test driven between signoff cases scaling block bench update-views clean FORCE

all: install layout extract lib views

install: $(VENV)/installed

# the compiled maze search (sulvo/_maze.c) is built by pip into sulvo/
$(VENV)/installed: pyproject.toml setup.py sulvo/_maze.c
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Each step's output depends on what the step reads, so a second make rebuilds only what changed.
# A cell's library entry gets a file of its own, rewritten only when the entry changes, so that
# editing one entry rebuilds one cell.
build/entries/.read: cells/library.toml $(VENV)/installed
	$(SULVO) entries --out $(@D)
	touch $@

# named one by one, since make counts an intermediate file remade by an empty recipe as changed
$(CELLS:%=build/entries/%.json): build/entries/.read ;

build/cases/entries/.read: tests/cases/scaling/library.toml $(VENV)/installed
	$(SULVO) entries --library $< --out $(@D)
	touch $@

$(SCALING:%=build/cases/entries/%.json): build/cases/entries/.read ;

# the cell list of a step that takes them all, rewritten only when it changes
build/%/.cells: FORCE
	@mkdir -p $(@D)
	@echo '$(CELLS)' | cmp -s - $@ || echo '$(CELLS)' > $@

# layout and extraction only; a fault's build stops here
layout: $(CELLS:%=build/lef/%.lef)

build/lef/%.lef: cells/%.spice build/entries/%.json $(SOURCES)
	$(SULVO) build --jobs $(JOBS) $*

extract: $(CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/lef/%.lef $(LIMITS)
	$(SIGNOFF) extract $(CONFIG) $*

# each cell's own Liberty tables at the corners of signoff/sulvo.limits.toml, from its sign-off extraction,
# then one library a corner
lib: $(LIBRARIES)

build/tables/%.done: build/extracted/%.spice build/lef/%.lef $(LIMITS) $(SOURCES)
	$(SULVO) characterise --jobs $(JOBS) $*
	@mkdir -p $(@D)
	touch $@

# a library left as it was still counts as made
$(LIBRARIES) &: $(CELLS:%=build/tables/%.done) build/lib/.cells
	$(SULVO) liberty $(CELLS)
	touch $(LIBRARIES)

# Verilog path delays come from the committed typical Liberty
views: $(CELLS:%=build/verilog/%.v)

build/verilog/%.v: lib/sulvo_typ_1p20V_27C.lib build/entries/%.json $(SOURCES)
	$(SULVO) views --out $(@D) $*

test: install
	$(PYTEST) -q tests

# kit buffers on every input and kit gates on every output, against the committed Liberty of both corners;
# the kit's xor2_1 and mux2_1 run beside our cells against the kit's own
driven: build/driven/report.md

build/driven/report.md: $(CELLS:%=build/extracted/%.spice) $(wildcard lib/*.lib) benches/driven.py $(SOURCES) \
		build/driven/.cells
	$(VENV)/bin/python benches/driven.py --jobs $(JOBS) --out $@ $(CELLS)

# the tables read between their grid points against the characteriser's runs there, at both corners; the
# Liberty of tests/cases/between, whose grids were too coarse, must first be found past the limit
between: build/between/report.md

PAST_CELLS := CMPR42_1 MUX2T_1 XX2_1

build/between/report.md: $(patsubst %,build/extracted/%.spice,$(sort $(CELLS) $(PAST_CELLS))) $(wildcard lib/*.lib) \
		benches/between.py $(wildcard tests/cases/between/*) $(SOURCES) build/between/.cells
	$(VENV)/bin/python benches/between.py --jobs $(JOBS) --work build/between/past --lib tests/cases/between \
		--past tests/cases/between/past.toml --probe first --pin CIN --pin X1 --pin S --pin A $(PAST_CELLS)
	$(VENV)/bin/python benches/between.py --jobs $(JOBS) --out $@ $(CELLS)

signoff:
	$(SIGNOFF) run $(CONFIG)

# the project's own layout test cases, which are not library cells: drawn checks only
cases: build/cases/lef/EDGE_1.lef
	$(SIGNOFF) run signoff/cases.toml --only drc,lvs,pex,lef,abutment

build/cases/lef/EDGE_1.lef: tests/edge_case.py $(wildcard tests/cases/edge/*) $(SOURCES)
	$(VENV)/bin/python tests/edge_case.py --out build/cases || { rm -f $@; exit 1; }

# the synthesiser's scaling cases: built like cells, drawn checks only
scaling: $(SCALING:%=build/cases/lef/%.lef)
	$(SIGNOFF) run signoff/scaling.toml --only drc,lvs,pex,lef,abutment

build/cases/lef/%.lef: tests/cases/scaling/%.spice build/cases/entries/%.json $(SOURCES)
	$(SULVO) build --jobs $(JOBS) --out build/cases --cells tests/cases/scaling \
		--library tests/cases/scaling/library.toml $*

# the routed 6x6 multiplier of our cells, and the same tree of kit cells as its reference, through ORFS;
# each design's flow starts again from synthesis when anything it reads changes
BLOCK := build/block
BLOCK_DESIGNS := mult6x6 mult6x6_kit
# the flow's own steps stay one after the other when make check runs the block beside another step
ORFS = $(MAKE) -j1 -C $(FLOW_HOME) WORK_HOME=$(abspath $(BLOCK)) NUM_CORES=$(JOBS)
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
# the kit's sequential models use its UDPs
KIT_MODELS := $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v
BLOCK_SOURCES := block/mult6x6/constraint.sdc block/make_tracks.tcl

block: $(BLOCK_DESIGNS:%=$(BLOCK)/%.rtl.pass) $(BLOCK_DESIGNS:%=$(BLOCK)/%.routed.pass) $(BLOCK)/report.md

$(BLOCK)/results/ihp-sg13g2/mult6x6/base/6_final.odb: block/mult6x6/mult6x6.v block/mult6x6/mult6x6.mk \
		$(BLOCK_SOURCES) $(CELLS:%=build/lef/%.lef) $(CELLS:%=lef/%.lef) $(wildcard lib/*.lib)
	rm -rf $(foreach kind,results logs reports objects,$(BLOCK)/$(kind)/ihp-sg13g2/mult6x6)
	$(ORFS) DESIGN_CONFIG=$(abspath block/mult6x6/mult6x6.mk) SULVO_CELLS="$(CELLS)"

$(BLOCK)/results/ihp-sg13g2/mult6x6_kit/base/6_final.odb: block/mult6x6/mult6x6_kit.v block/mult6x6/mult6x6_kit.mk \
		$(BLOCK_SOURCES)
	rm -rf $(foreach kind,results logs reports objects,$(BLOCK)/$(kind)/ihp-sg13g2/mult6x6_kit)
	$(ORFS) DESIGN_CONFIG=$(abspath block/mult6x6/mult6x6_kit.mk)

# every input pair against a * b, on the RTL and on the routed netlist; the log names the first wrong pair
$(BLOCK)/mult6x6.rtl.pass: block/mult6x6/tb_mult6x6.v block/mult6x6/mult6x6.v $(CELLS:%=verilog/%.v)
$(BLOCK)/mult6x6_kit.rtl.pass: block/mult6x6/tb_mult6x6.v block/mult6x6/mult6x6_kit.v
$(BLOCK)/%.rtl.pass:
	@mkdir -p $(@D)
	iverilog -g2005 -DDUT=$* -o $(BLOCK)/$*.rtl.vvp $^ $(KIT_MODELS)
	vvp -n $(BLOCK)/$*.rtl.vvp > $(BLOCK)/$*.rtl.txt
	@cat $(BLOCK)/$*.rtl.txt
	grep -q "^PASS: 4096 of 4096 pairs" $(BLOCK)/$*.rtl.txt
	touch $@

$(BLOCK)/mult6x6.routed.pass: $(BLOCK)/results/ihp-sg13g2/mult6x6/base/6_final.odb $(CELLS:%=verilog/%.v)
$(BLOCK)/mult6x6_kit.routed.pass: $(BLOCK)/results/ihp-sg13g2/mult6x6_kit/base/6_final.odb
$(BLOCK)/%.routed.pass: block/mult6x6/tb_mult6x6.v
	iverilog -g2005 -DDUT=$* -o $(BLOCK)/$*.routed.vvp $< $(BLOCK)/results/ihp-sg13g2/$*/base/6_final.v \
		$(filter %.v,$(^:$<=)) $(KIT_MODELS)
	vvp -n $(BLOCK)/$*.routed.vvp > $(BLOCK)/$*.routed.txt
	@cat $(BLOCK)/$*.routed.txt
	grep -q "^PASS: 4096 of 4096 pairs" $(BLOCK)/$*.routed.txt
	touch $@

# area, instances, wire and worst path of both; `make update-views` copies it to doc/block.md
$(BLOCK)/report.md: $(BLOCK_DESIGNS:%=$(BLOCK)/results/ihp-sg13g2/%/base/6_final.odb) block/report.py block/sta.tcl
	$(VENV)/bin/python block/report.py --out $@

# The unit tests and the routed block keep about one core busy, so each runs beside a step that
# does not read what it writes: the tests beside the layouts, the block beside the two benches.
check:
	$(MAKE) -j2 test layout
	$(MAKE) all
	$(MAKE) -j2 block driven between
	$(MAKE) signoff
	$(MAKE) cases scaling
	@echo "== signoff/pending"
	@cat signoff/pending

# core-seconds of each part on two cores, written to doc/bench.md
bench: all
	taskset -c 0,1 $(VENV)/bin/python benches/budget.py --out doc/bench.md --cells $(CELLS)

# copy freshly built views over the committed ones; read the diff before committing it
update-views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(SULVO) views --out build/verilog $(CELLS)
	cp build/verilog/*.v verilog/
	if [ -f $(BLOCK)/report.md ]; then cp $(BLOCK)/report.md doc/block.md; fi

clean:
	rm -rf build
