# Sulvo: build the cell library, and check it.

PYTHON ?= python3
VENV := .venv
# run from this tree's sources, so that a copy of the project (a planted fault) builds with its own
SULVO := $(VENV)/bin/python -m sulvo.cli
PYTEST := $(VENV)/bin/python -m pytest
CELLS ?= XX2_1 MUX2T_1 MAJ3_1
JOBS ?= $(shell nproc)
CONFIG := signoff/sulvo.toml
SCALING := SCALE14 SCALE28 SCALE42 SCALE56 PASS18 PASS20 PASS20S PASS26 PASS58

.PHONY: all install layout extract lib views check test driven signoff cases scaling bench update-views clean

all: install layout extract lib views

install: $(VENV)/installed

# the compiled maze search (sulvo/_maze.c) is built by pip into sulvo/
$(VENV)/installed: pyproject.toml setup.py sulvo/_maze.c
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# layout and extraction only; a fault's build stops here
layout: install
	$(SULVO) build --jobs $(JOBS) $(CELLS)

extract: layout
	signoff extract $(CONFIG) $(CELLS)

# Liberty of the corners in signoff/sulvo.limits.toml, from the sign-off extractions
lib: extract
	$(SULVO) characterise --jobs $(JOBS) $(CELLS)

# Verilog path delays come from the committed typical Liberty
views: install
	$(SULVO) views --out build/verilog $(CELLS)

test: install
	$(PYTEST) -q tests

# kit buffers on every input and kit gates on every output, against the committed Liberty of both corners;
# the kit's xor2_1 and mux2_1 run beside our cells against the kit's own. Needs the extractions of `make extract`.
driven: install
	$(VENV)/bin/python benches/driven.py --jobs $(JOBS) --out build/driven/report.md $(CELLS)

signoff:
	signoff run $(CONFIG)

# the project's own layout test cases, which are not library cells: drawn checks only
cases: install
	$(VENV)/bin/python tests/edge_case.py --out build/cases
	signoff run signoff/cases.toml --only drc,lvs,pex,lef,abutment

# the synthesiser's scaling cases: built like cells, drawn checks only
scaling: install
	$(SULVO) build --jobs $(JOBS) --out build/cases --cells tests/cases/scaling --library tests/cases/scaling/library.toml $(SCALING)
	signoff run signoff/scaling.toml --only drc,lvs,pex,lef,abutment

check: test all driven signoff cases scaling
	@echo "== signoff/pending"
	@cat signoff/pending

# core-seconds of each part on two cores, written to doc/bench.md
bench: all
	taskset -c 0,1 $(VENV)/bin/python benches/budget.py --out doc/bench.md --cells $(CELLS)

# copy freshly built views over the committed ones; read the diff before committing it
update-views:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(SULVO) views --out build/verilog $(CELLS)
	cp build/verilog/*.v verilog/

clean:
	rm -rf build
