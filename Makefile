PYTHON ?= python3
BUILD := build
CELLS := sar8_comparator sar8_cdac sar8_sample
# the core's sampling cell, as signoff's -D switch= picks it
SWITCH ?= plain
CORE := sar8_core-$(SWITCH)
SOURCES := $(wildcard hearthlay/*.py hearthlay/checks/*.py sar8/*.py) sar8/sizes.toml sar8/switching.toml

.PHONY: all layouts netlists gallery logic adc check-logic check-rings check-wiring check-dac check-core check-adc check-mirror test signoff studies clean sizing

all: layouts netlists gallery logic adc

layouts: $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/$(CORE).gds

$(BUILD)/gds/$(CORE).gds: $(SOURCES)
	$(PYTHON) -m sar8.build sar8_core --switch $(SWITCH) --out $(BUILD)

$(BUILD)/gds/%.gds: $(SOURCES)
	$(PYTHON) -m sar8.build $* --out $(BUILD)

netlists: $(CELLS:%=$(BUILD)/netlist/%.spice) $(BUILD)/netlist/$(CORE).spice $(BUILD)/netlist/sar8_adc.spice

xschem/%.sch: $(SOURCES) hearthlay/xschem.py
	$(PYTHON) -m sar8.views write

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	$(PYTHON) -m sar8.views netlist $* $(BUILD)/netlist

$(BUILD)/netlist/$(CORE).spice: $(BUILD)/netlist/sar8_core.spice
	cp $< $@

# the gallery's taps have no ring, and its bare rings hold no device, which the check refuses
check-rings: layouts gallery
	$(PYTHON) -m hearthlay.checks.rings $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/$(CORE).gds \
		$$(ls $(BUILD)/library/gds/*.gds | grep -v -e '_[pn]tap_' -e '/lib_ring_')

# the loop logic: netlist and symbol from the switching list, rows placed by the library, routed by OpenROAD
LOGIC := $(BUILD)/gds/sar8_logic.gds

logic: $(LOGIC)

$(LOGIC): $(SOURCES)
	$(PYTHON) -m sar8.logic --out $(BUILD)/logic --symbol --gds $@

# the ADC's schematic places the loop's primitive symbol, which make logic writes
$(BUILD)/netlist/sar8_adc.spice: $(LOGIC)

# the ADC: the built core and loop placed and wired by its template
ADC := $(BUILD)/gds/sar8_adc.gds

adc: $(ADC)

$(ADC): $(BUILD)/gds/$(CORE).gds $(LOGIC) $(SOURCES)
	$(PYTHON) -m sar8.build sar8_adc --switch $(SWITCH) --out $(BUILD)

ADC_EXTRACTED := $(BUILD)/adc/extracted/sar8_adc.spice

$(ADC_EXTRACTED): $(ADC) $(BUILD)/netlist/sar8_adc.spice signoff/sar8.toml
	signoff extract signoff/sar8.toml sar8_adc --out $(BUILD)/adc/signoff --to $(BUILD)/adc/extracted

# the core's weights and top plates again, with the loop and its wiring beside them
check-adc: adc $(ADC_EXTRACTED)
	$(PYTHON) -m sar8.adc check $(ADC_EXTRACTED) --weight 0.1 --pair 0.4 --hand 0.3

# the loop at gate level with the kit's cell models: every code, the wake and a common rise, both lists
check-logic:
	$(PYTHON) benches/logic/run.py --out $(BUILD)/logic_tb
	$(PYTHON) benches/logic/run.py --out $(BUILD)/logic_tb_plain --scheme plain

# the library's gallery, signed off by signoff/library.toml
gallery: $(SOURCES)
	$(PYTHON) -m hearthlay.gallery config --check
	$(PYTHON) -m hearthlay.gallery build --out $(BUILD)/library

WIRING := $(BUILD)/wiring/extracted/sar8_comparator.spice

$(WIRING): $(BUILD)/gds/sar8_comparator.gds sizing/extract.py
	$(PYTHON) -m benches.studies.wiring extract $< $(BUILD)/subckt/sar8_comparator.spice --out $(BUILD)/wiring

check-wiring: layouts $(WIRING)
	$(PYTHON) -m hearthlay.checks.wiring $(WIRING) --pair dip din --pair outp outn --match 1 --total 60

DAC := $(BUILD)/dac/extracted/sar8_cdac.spice

$(DAC): $(BUILD)/gds/sar8_cdac.gds $(BUILD)/netlist/sar8_cdac.spice signoff/sar8.toml
	signoff extract signoff/sar8.toml sar8_cdac --out $(BUILD)/dac/signoff --to $(BUILD)/dac/extracted

check-dac: layouts netlists $(DAC)
	$(PYTHON) -m sar8.cdac check $(DAC) --weight 0.1 --pair 0.4 --hand 0.3

CORE_EXTRACTED := $(BUILD)/core/extracted/sar8_core.spice

$(CORE_EXTRACTED): $(BUILD)/gds/$(CORE).gds $(BUILD)/netlist/$(CORE).spice $(BUILD)/gds/sar8_cdac.gds \
	$(BUILD)/gds/sar8_sample.gds $(BUILD)/gds/sar8_comparator.gds signoff/sar8.toml
	signoff extract signoff/sar8.toml sar8_core --out $(BUILD)/core/signoff --to $(BUILD)/core/extracted

# the DAC's weights and top plates again, with the sampling switches and the comparator's inputs on the plates
check-core: layouts netlists $(CORE_EXTRACTED)
	$(PYTHON) -m sar8.core check $(CORE_EXTRACTED) --weight 0.1 --pair 0.4 --hand 0.3

MIRROR := $(BUILD)/mirror/extracted/lib_mirror_typical.spice

$(MIRROR): gallery signoff/library.toml
	signoff extract signoff/library.toml lib_mirror_typical --out $(BUILD)/mirror/signoff --to $(BUILD)/mirror/extracted

# the extracted 1:4 mirror's ratio over 40 mismatch samples against the Pelgrom hand calculation
check-mirror: $(MIRROR)
	$(PYTHON) -m benches.studies.mirror $(MIRROR) --out $(BUILD)/studies/mirror --agree 1.5

test:
	$(PYTHON) -m pytest -q tests

sizing:
	$(PYTHON) -m sizing
	$(PYTHON) -m sar8.views write
	$(MAKE) all

signoff: all
	signoff run signoff/sar8.toml
	signoff run signoff/library.toml --only drc,lvs

studies: $(BUILD)/studies/plain_gate_settle.log $(BUILD)/studies/sample_gate_settle.log $(BUILD)/studies/latch_release.txt $(BUILD)/studies/offset_check.txt \
	$(BUILD)/studies/wiring.txt $(BUILD)/studies/clock_edge.txt $(BUILD)/studies/dac_wiring.txt \
	$(BUILD)/studies/dac_settle.txt $(BUILD)/studies/dac_drive.txt $(BUILD)/studies/mirror.txt \
	$(BUILD)/studies/mirror_wiring.txt $(BUILD)/studies/logic_timing.txt $(BUILD)/studies/switch_resistance.txt \
	$(BUILD)/studies/sample_wiring.txt $(BUILD)/studies/core_wiring.txt $(BUILD)/studies/core_settle.txt \
	$(BUILD)/studies/adc_wiring.txt $(BUILD)/studies/steady_code.txt $(BUILD)/studies/tail_quarter_clock.txt

# needs the loop and convert runs at typical of a signoff run
STEADY_RUNS := $(BUILD)/signoff/sar8/spec

$(BUILD)/studies/steady_code.txt: benches/studies/steady_code.py benches/loop_model.py $(STEADY_RUNS)/loop/typical/command.log
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.steady_code --loop $(STEADY_RUNS)/loop/typical/command.log \
		--convert $(STEADY_RUNS)/convert/typical/post.log --vdd 1.2 --out $(BUILD)/studies/steady_code > $@ || { rm -f $@; exit 1; }
	cat $@

# needs the convert runs at slow_hot of a signoff run, with and without the tail_quarter fault
QUARTER_RUNS := $(STEADY_RUNS)/convert/slow_hot $(BUILD)/signoff/sar8/faults/tail_quarter/run/spec/convert/slow_hot

$(BUILD)/studies/tail_quarter_clock.txt: benches/studies/clock_phases.py benches/convert.py \
	$(QUARTER_RUNS:%=%/convert.txt)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.clock_phases --vdd 1.08 $(QUARTER_RUNS) > $@ || { rm -f $@; exit 1; }
	cat $@

# needs the offset runs of a signoff run
OFFSET_SAMPLE := $(BUILD)/signoff/sar8/spec/offset/typical_sample_16

$(BUILD)/studies/offset_check.txt: benches/offset.py benches/studies/offset_check.py $(OFFSET_SAMPLE)/cells.spice
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.offset_check --run $(OFFSET_SAMPLE) --vdd 1.2 --out $(BUILD)/studies/offset_check > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/latch_release.txt: benches/studies/latch_release.py $(SOURCES)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.latch_release --out $(BUILD)/studies/latch_release > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/clock_edge.txt: benches/studies/clock_edge.py benches/common.py sizing/extract.py sizing/spice.py \
	$(SOURCES)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.clock_edge --out $(BUILD)/studies/clock_edge > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/wiring.txt: benches/studies/wiring.py hearthlay/checks/wiring.py $(WIRING)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.wiring table $(WIRING) --out $(BUILD)/studies/wiring > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/dac_wiring.txt: benches/studies/wiring.py hearthlay/checks/wiring.py hearthlay/checks/dac.py $(DAC)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.wiring table $(DAC) --out $(BUILD)/studies/dac_wiring > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/dac_settle.txt: benches/studies/dac_settle.py sizing/spice.py $(DAC)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.dac_settle $(DAC) --out $(BUILD)/studies/dac_settle > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/dac_drive.txt: benches/studies/dac_drive.py sizing/spice.py
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.dac_drive --out $(BUILD)/studies/dac_drive > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/mirror.txt: benches/studies/mirror.py $(MIRROR)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.mirror $(MIRROR) --out $(BUILD)/studies/mirror > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/mirror_wiring.txt: benches/studies/wiring.py $(MIRROR)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.wiring table $(MIRROR) --out $(BUILD)/studies/mirror_wiring > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/switch_resistance.txt: benches/studies/switch_resistance.py sar8/sizes.toml
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.switch_resistance --out $(BUILD)/studies/switch_resistance > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/core_settle.txt: benches/studies/core_settle.py benches/common.py sizing/spice.py sar8/switching.toml \
	$(CORE_EXTRACTED)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.core_settle $(CORE_EXTRACTED) --out $(BUILD)/studies/core_settle > $@ || { rm -f $@; exit 1; }
	cat $@

SAMPLE_EXTRACTED := $(BUILD)/sample/extracted/sar8_sample.spice

$(SAMPLE_EXTRACTED): $(BUILD)/gds/sar8_sample.gds $(BUILD)/netlist/sar8_sample.spice signoff/sar8.toml
	signoff extract signoff/sar8.toml sar8_sample --out $(BUILD)/sample/signoff --to $(BUILD)/sample/extracted

$(BUILD)/studies/sample_wiring.txt: benches/studies/wiring.py $(SAMPLE_EXTRACTED)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.wiring table $(SAMPLE_EXTRACTED) --out $(BUILD)/studies/sample_wiring > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/core_wiring.txt: benches/studies/wiring.py $(CORE_EXTRACTED)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.wiring table $(CORE_EXTRACTED) --out $(BUILD)/studies/core_wiring > $@ || { rm -f $@; exit 1; }
	cat $@

LOGIC_EXTRACTED := $(BUILD)/logic/extracted/sar8_logic.spice

# the routed nets' devices and wiring in the extracted ADC against the core's and the loop's own extractions
$(BUILD)/studies/adc_wiring.txt: benches/studies/wiring.py hearthlay/checks/wiring.py sar8/adc.py $(ADC_EXTRACTED) \
	$(CORE_EXTRACTED) $(LOGIC_EXTRACTED)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.wiring table $(ADC_EXTRACTED) --out $(BUILD)/studies/adc_wiring \
		> $(BUILD)/studies/adc_devices.txt || { rm -f $(BUILD)/studies/adc_devices.txt; exit 1; }
	$(PYTHON) -m sar8.adc wiring $(ADC_EXTRACTED) $(CORE_EXTRACTED) $(LOGIC_EXTRACTED) \
		--devices $(BUILD)/studies/adc_devices.txt > $@ || { rm -f $@; exit 1; }
	cat $@

$(LOGIC_EXTRACTED): $(LOGIC) signoff/sar8.toml
	signoff extract signoff/sar8.toml sar8_logic --out $(BUILD)/logic/signoff --to $(BUILD)/logic/extracted

$(BUILD)/studies/logic_timing.txt: benches/studies/logic_timing.py $(LOGIC_EXTRACTED)
	mkdir -p $(BUILD)/studies
	$(PYTHON) -m benches.studies.logic_timing $(LOGIC_EXTRACTED) --out $(BUILD)/studies/logic_timing > $@ || { rm -f $@; exit 1; }
	cat $@

$(BUILD)/studies/%.log: benches/studies/%.sp
	mkdir -p $(BUILD)/studies
	cp $< $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/studies/
	cd $(BUILD)/studies && PDK=ihp-sg13g2 ngspice -b $*.sp > $*.log 2>&1
	grep -E "^(error_lsb|ron_kohm|gate_error_lsb)" $@

clean:
	rm -rf $(BUILD)
