# zone-knit library build

PYTHON ?= python3
# the source of this tree, also in the copies that sign-off plants faults in
ZK = PYTHONPATH=src $(PYTHON) -m zone_knit.cli
# the cell list of signoff/cells.toml, which the tests and the sign-off read too
CELLS := $(shell $(PYTHON) -c "import tomllib; print(*tomllib.load(open('signoff/cells.toml', 'rb'))['library']['cells'])")

GATES := $(wildcard tests/cases/gates/*.spice)

.PHONY: all cells gates views schematics ratio test drc-extra signoff signoff-gates clean

all: cells

# draw every cell from its committed schematic
cells:
	$(ZK) site --output build/lef/zk_site.lef
	$(ZK) build $(CELLS:%=cells/%.spice)

# draw the unseen-gate set; a gate that fails leaves no views, which sign-off then reports
gates:
	-$(ZK) build $(GATES) --out build/gates

# copy the rebuilt LEF and Verilog over the committed views
views: cells
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# regenerate the schematics from cells/NAME.toml and the committed ratio
schematics:
	$(ZK) size $(CELLS:%=cells/%.toml)

# measure the P/N ratio again (ngspice, tt)
ratio:
	$(ZK) ratio

test:
	$(PYTHON) -m pytest -q

drc-extra:
	$(PYTHON) rules/run_extra_drc.py $(CELLS:%=build/gds/%.gds)

signoff: cells
	signoff run signoff/zone_knit.toml

signoff-gates: cells gates
	signoff run signoff/gates.toml --only drc,lvs,lef,abutment

clean:
	rm -rf build
