PYTHON ?= python3
BUILD := build
CELLS := sar8_comparator
SOURCES := $(wildcard hearthlay/*.py hearthlay/checks/*.py sar8/*.py) sar8/sizes.toml

.PHONY: all layouts netlists check-rings test signoff clean

all: layouts netlists

layouts: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: $(SOURCES)
	$(PYTHON) -m sar8.build $* --out $(BUILD)

netlists: $(CELLS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	$(PYTHON) -m hearthlay.xschem netlist $* $(BUILD)/netlist

check-rings: layouts
	$(PYTHON) -m hearthlay.checks.rings $(CELLS:%=$(BUILD)/gds/%.gds)

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sar8.toml

clean:
	rm -rf $(BUILD)
