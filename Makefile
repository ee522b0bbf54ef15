CORNER ?= tt
CH ?= long
DAC_STEP ?= 0
BOOT_PYTHON ?= python3
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest cocotb

.PHONY: all venv test lane pulse check channels osc-sweep pulse-sweep pulse-sweep-ss_hot pulse-sweep-ss_cold stretch preamble preamble-48 preamble-400 model train layout datasheet clean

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
lane: $(PYTHON)
	$(PYTHON) -m lumir.lane --corner $(CORNER) --channel $(CH) --dac-step $(DAC_STEP) --dir build/lane/$(CORNER)_$(CH)_step$(DAC_STEP)

pulse: $(PYTHON)
	$(PYTHON) -m lumir.pulse --corner $(CORNER) --dir build/pulse/$(CORNER)

check: test
	signoff run signoff/lumir.toml

channels: $(PYTHON)
	$(PYTHON) -m lumir.channel

# RECORDED RUNS
osc-sweep: $(PYTHON)
	$(PYTHON) benches/osc_sweep.py

stretch: $(PYTHON)
	$(PYTHON) benches/stretch.py

# The two corners are independent, so make -j2 pulse-sweep runs them side by side.
pulse-sweep: pulse-sweep-ss_hot pulse-sweep-ss_cold

pulse-sweep-ss_hot pulse-sweep-ss_cold: $(PYTHON)
	@mkdir -p build/pulse_sweep
	$(PYTHON) benches/pulse_sweep.py $(subst pulse-sweep-,,$@) > build/pulse_sweep/$@.txt
	@cat build/pulse_sweep/$@.txt

# The two runs are independent, so make -j2 preamble runs them side by side.
preamble: preamble-48 preamble-400

preamble-48 preamble-400: $(PYTHON)
	@mkdir -p build/preamble
	$(PYTHON) -m lumir.lane --corner tt --channel long --preamble $(subst preamble-,,$@) \
		--dir build/preamble/$@ > build/preamble/$@.txt
	@echo "$@:"; cat build/preamble/$@.txt

# NOT BUILT YET
model train layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build/lane build/pulse build/signoff
