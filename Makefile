# zone-knit library build

PYTHON ?= python3
CELLS := INV_X1 NAND2_X1 TAP
SIZED := INV_X1 NAND2_X1 TAP

.PHONY: all cells views schematics ratio test drc-extra signoff clean

all: cells

# draw every cell from its committed schematic
cells:
	$(PYTHON) -m zone_knit.cli site --output build/lef/zk_site.lef
	$(PYTHON) -m zone_knit.cli build $(CELLS:%=cells/%.spice)

# copy the rebuilt LEF and Verilog over the committed views
views: cells
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# regenerate the schematics from cells/NAME.toml and the committed ratio
schematics:
	$(PYTHON) -m zone_knit.cli size $(SIZED:%=cells/%.toml)

# measure the P/N ratio again (ngspice, tt)
ratio:
	$(PYTHON) -m zone_knit.cli ratio

test:
	$(PYTHON) -m pytest -q

drc-extra: cells
	$(PYTHON) rules/run_extra_drc.py $(CELLS:%=build/gds/%.gds)

signoff: cells
	signoff run signoff/zone_knit.toml

clean:
	rm -rf build
