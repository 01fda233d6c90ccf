# zone-knit library build

# the project venv, outside build/ so that make clean keeps it
VENV ?= .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
# the source of this tree, also in the copies that sign-off plants faults in
ZK = PYTHONPATH=src $(PYTHON) -m zone_knit.cli
# the cell list of signoff/cells.toml, which the tests and the sign-off read too
CELLS := $(shell python3 -c "import tomllib; print(*tomllib.load(open('signoff/cells.toml', 'rb'))['library']['cells'])")

GATES := $(wildcard tests/cases/gates/*.spice)
SYNTH_CASES := $(wildcard tests/cases/synth/*.v)

.PHONY: all cells gates liberty views schematics ratio bench test test-tools drc-extra drc-extra-gates signoff signoff-gates clean logical-effort synth

all: cells

# create the venv where it is missing; after a change to pyproject.toml, remove it
$(INSTALLED):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# draw every cell from its committed schematic
cells: | $(INSTALLED)
	$(ZK) site --output build/lef/zk_site.lef
	$(ZK) techlef --output build/lef/zk_tech.lef
	$(ZK) build $(CELLS:%=cells/%.spice)

# draw the unseen-gate set; a gate that fails leaves no views, which sign-off then reports
gates: | $(INSTALLED)
	-$(ZK) build $(GATES) --out build/gates

# extract every cell with the sign-off's extraction, then characterise it at every corner
liberty: cells
	signoff extract signoff/zone_knit.toml
	$(ZK) characterise $(if $(JOBS),-j $(JOBS))

# copy the rebuilt Liberty, then the LEF and the Verilog that reads its delays
views: liberty
	mkdir -p liberty
	cp build/liberty/*.lib liberty/
	$(MAKE) cells
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# regenerate the schematics from cells/NAME.toml and the committed ratio
schematics: | $(INSTALLED)
	$(ZK) size $(CELLS:%=cells/%.toml)

# measure the P/N ratio again (ngspice, tt)
ratio: | $(INSTALLED)
	$(ZK) ratio

# the tests that need only Python, then those that run ngspice or KLayout
test: | $(INSTALLED)
	$(PYTHON) -m pytest -q -m "not tools"

test-tools: | $(INSTALLED)
	$(PYTHON) -m pytest -q -m tools

# map each design of tests/cases/synth onto the typical Liberty and prove it equal to its source
synth: | $(INSTALLED)
	@test -n "$(SYNTH_CASES)" || { echo "no designs in tests/cases/synth"; exit 1; }
	for design in $(SYNTH_CASES); do $(PYTHON) synth/check.py $$design --out build/synth || exit 1; done

drc-extra: | $(INSTALLED)
	$(PYTHON) rules/run_extra_drc.py $(CELLS:%=build/gds/%.gds)

drc-extra-gates: | $(INSTALLED)
	$(PYTHON) rules/run_extra_drc.py build/gates/gds/*.gds --out build/drc_extra_gates

signoff: cells
	signoff run signoff/zone_knit.toml

signoff-gates: cells gates
	signoff run signoff/gates.toml --only drc,lvs,lef,abutment

clean:
	rm -rf build

# rewrite the DCVSL margin bench from the DCVSL cells' descriptions
bench: | $(INSTALLED)
	$(ZK) margin-bench cells/DCVSL_XOR2.toml

# place and route the proving block on two threads, stream its GDS, check its taps and rewrite reports/block.md
.PHONY: block
block: cells
	mkdir -p build/block
	openroad -threads 2 -no_init -no_splash -exit -log build/block/flow.log block/flow.tcl
	$(PYTHON) block/stream.py
	$(PYTHON) block/tap_distance.py build/block/block.def
	$(PYTHON) block/report.py

# extract the drawn cells and their kit matches, sweep g and p, check the fit against two rings
logical-effort: | $(INSTALLED)
	signoff extract signoff/zone_knit.toml
	signoff extract signoff/kit.toml
	$(PYTHON) studies/logical_effort.py $(if $(JOBS),-j $(JOBS))
