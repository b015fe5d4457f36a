# Sulvo: build the cell library, and check it.

PYTHON ?= python3
VENV := .venv
# run from this tree's sources, so that a copy of the project (a planted fault) builds with its own
SULVO := $(VENV)/bin/python -m sulvo.cli
PYTEST := $(VENV)/bin/python -m pytest
SIGNOFF := signoff
CELLS ?= XX2_1 MUX2T_1 MAJ3_1
JOBS ?= $(shell nproc)
CONFIG := signoff/sulvo.toml
LIMITS := signoff/sulvo.limits.toml
SCALING := SCALE14 SCALE28 SCALE42 SCALE56 PASS18 PASS20 PASS20S PASS26 PASS58
LIBRARIES := build/lib/sulvo_typ_1p20V_27C.lib build/lib/sulvo_slow_1p08V_125C.lib

# what every cell's build reads besides its netlist and library entry; the kit's rule file
# drops out when PDK_ROOT is unset, and sulvo then says so
SOURCES := $(VENV)/installed $(wildcard sulvo/*.py) tech/template.toml \
	$(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json)

.PHONY: all install layout extract lib views check test driven signoff cases scaling bench update-views clean FORCE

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

check: test all driven signoff cases scaling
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

clean:
	rm -rf build
