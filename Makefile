CORNER ?= tt
SEED ?= 1
CH ?= long
DAC_STEP ?= 0
BOOT_PYTHON ?= python3
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest cocotb klayout
SHORT_CODES := $(addprefix short-code-,0 1 2 3 4 5 6 7)
OFFSET_SEEDS := $(addprefix offset-seed-,1 2 3 4 5 6 7 8 9 10)

.PHONY: all venv test lane pulse check channels osc-sweep osc-headroom pulse-sweep pulse-sweep-ss_hot pulse-sweep-ss_cold stretch \
	preamble preamble-48 preamble-400 crossed offset offset-seeds $(OFFSET_SEEDS) short-codes $(SHORT_CODES) synth logic reset train model slice-tt flow \
	layout layout-gds layout-pex layout-png datasheet clean

all: check

# PYTHON ENVIRONMENT
$(PYTHON):
	$(BOOT_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet $(PACKAGES)

venv: $(PYTHON)

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# TRANSISTOR LANE
# Benches run by hand take the extracted oscillator, as signoff does (LUMIR_OSC=schematic for its schematic).
lane: $(PYTHON) layout-pex
	$(PYTHON) -m lumir.lane --corner $(CORNER) --channel $(CH) --dac-step $(DAC_STEP) --dir build/lane/$(CORNER)_$(CH)_step$(DAC_STEP)

pulse: $(PYTHON) layout-pex
	$(PYTHON) -m lumir.pulse --corner $(CORNER) --dir build/pulse/$(CORNER)

# Both configurations run whole, the second one also when the first fails.
check: test layout-pex
	status=0; \
	signoff run signoff/rx_osc.toml || status=1; \
	signoff run signoff/lumir.toml || status=1; \
	exit $$status

channels: $(PYTHON)
	$(PYTHON) -m lumir.channel

# RECORDED RUNS
osc-sweep: $(PYTHON) layout-pex
	$(PYTHON) benches/osc_sweep.py

stretch: $(PYTHON) layout-pex
	$(PYTHON) benches/stretch.py

# The ring at code 127 at ss_hot over ten fixed mismatch seeds, two ngspice runs at a time.
osc-headroom: $(PYTHON) layout-pex
	@mkdir -p build/osc_headroom
	$(PYTHON) benches/osc_headroom.py > build/osc_headroom/table.txt; status=$$?; cat build/osc_headroom/table.txt; exit $$status

# The two corners are independent, so make -j2 pulse-sweep runs them side by side.
pulse-sweep: pulse-sweep-ss_hot pulse-sweep-ss_cold

pulse-sweep-ss_hot pulse-sweep-ss_cold: $(PYTHON) layout-pex
	@mkdir -p build/pulse_sweep
	$(PYTHON) benches/pulse_sweep.py $(subst pulse-sweep-,,$@) > build/pulse_sweep/$@.txt
	@cat build/pulse_sweep/$@.txt

# The two runs are independent, so make -j2 preamble runs them side by side.
preamble: preamble-48 preamble-400

preamble-48 preamble-400: $(PYTHON) layout-pex
	@mkdir -p build/preamble
	$(PYTHON) -m lumir.lane --corner tt --channel long --preamble $(subst preamble-,,$@) \
		--dir build/preamble/$@ > build/preamble/$@.txt
	@echo "$@:"; cat build/preamble/$@.txt

# LOGIC
SLICE ?= tests/cases/slice_tt.json

synth: $(PYTHON)
	$(PYTHON) -m lumir.synth

logic: $(PYTHON)
	$(PYTHON) -m lumir.logic_bench --slice $(SLICE)

reset: $(PYTHON)
	$(PYTHON) -m lumir.reset_test

train: $(PYTHON)
	$(PYTHON) -m lumir.train --slice $(SLICE)

# The logic through ORFS on sky130hd, timed at both corners (NUM_CORES= fixes the threads, else the idle cores).
flow: $(PYTHON)
	$(PYTHON) -m lumir.flow --dir build/flow

# Six corners that cross process, supply, temperature and R and C, two runs at a time.
crossed: $(PYTHON) layout-pex
	@mkdir -p build/crossed
	$(PYTHON) benches/crossed.py > build/crossed/table.txt; status=$$?; cat build/crossed/table.txt; exit $$status

# One mismatch sample of the offset bench outside signoff.
offset: $(PYTHON)
	$(PYTHON) -m lumir.offset --corner $(CORNER) --seed $(SEED) --dir build/offset/$(CORNER)_seed$(SEED)

# The offset bench over mismatch seeds 1 to 10, two at a time, and a table of their thresholds.
# Every seed runs although one fails, and the table then fails for the seed without figures.
offset-seeds: $(PYTHON)
	@mkdir -p build/offset_seeds
	status=0; $(MAKE) --no-print-directory -k -j2 $(OFFSET_SEEDS) || status=1; \
	$(PYTHON) -m lumir.offset --table $(foreach n,$(subst offset-seed-,,$(OFFSET_SEEDS)),build/offset_seeds/$(CORNER)_seed$(n).txt) \
		> build/offset_seeds/$(CORNER)_table.txt || status=1; \
	cat build/offset_seeds/$(CORNER)_table.txt; exit $$status

$(OFFSET_SEEDS): $(PYTHON)
	@mkdir -p build/offset_seeds
	$(PYTHON) -m lumir.offset --corner $(CORNER) --seed $(subst offset-seed-,,$@) \
		--dir build/offset_seeds/$(CORNER)_seed$(subst offset-seed-,,$@) > build/offset_seeds/$(CORNER)_seed$(subst offset-seed-,,$@).txt

# The short-channel front end at every CTLE code set by hand; make -j2 short-codes CORNER=ss_cold.
short-codes: $(SHORT_CODES)

$(SHORT_CODES): $(PYTHON) layout-pex
	@mkdir -p build/short
	$(PYTHON) -m lumir.short --corner $(CORNER) --ctle-code $(subst short-code-,,$@) \
		--dir build/short/$(CORNER)_code$(subst short-code-,,$@) > build/short/$(CORNER)_code$(subst short-code-,,$@).txt
	@echo "$@ at $(CORNER):"; cat build/short/$(CORNER)_code$(subst short-code-,,$@).txt

# LINK MODEL
model: $(PYTHON) layout-pex
	$(PYTHON) -m lumir.model.figures --corner $(CORNER) --channel $(CH) --dir build/model/figures_$(CORNER)_$(CH)

slice-tt: $(PYTHON) layout-pex
	$(PYTHON) -m lumir.model.parameters --corner tt --out tests/cases/slice_tt.json --dir build/model/slice_tt

# OSCILLATOR LAYOUT
# Magic writes each finger as a transistor of its own; layout/pex.py merges them for ngspice.
# The extraction runs from a copy of the configuration without the extracted key, which
# names the merged file that it is about to make.
layout-gds: $(PYTHON)
	$(PYTHON) layout/rx_osc.py

layout-pex: layout-gds
	sed '/^extracted = /d' signoff/rx_osc.toml > build/layout/rx_osc_magic.toml
	signoff extract build/layout/rx_osc_magic.toml rx_osc
	$(PYTHON) layout/pex.py build/extracted/rx_osc.spice build/layout/rx_osc_pex.spice

layout: layout-pex
	signoff run signoff/rx_osc.toml
	signoff sim signoff/lumir.toml lane --corner tt

layout-png: layout-gds
	$(PYTHON) layout/rx_osc.py --png doc/rx_osc_layout.png

# NOT BUILT YET
datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build/lane build/pulse build/signoff build/synth build/logic build/reset build/train build/flow
