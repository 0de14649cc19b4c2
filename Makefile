#------------------------------------------------------------------------------
# Makefile  Entry points of the bandpass modulator project
#------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP   := build/.setup

.PHONY: all setup test unit signoff modulator model-ideal benchmark clean

all: modulator

setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice verilator $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# Tests: unit tests, then sign-off of every configuration
# ------------------------------------------------------------------------------
test: unit signoff

unit: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job: whole modulator on transistors at tt, fitted tone and spectrum
# ------------------------------------------------------------------------------
modulator: $(SETUP)
	$(SIGNOFF) sim signoff/modulator.toml modulator --corner tt --samples 0
	$(PYTHON) benches/plot_bits.py build/signoff/modulator.sim.modulator/spec/modulator/tt/bits.txt \
	  doc/plots/modulator_tt.png

model-ideal: $(SETUP)
	$(PYTHON) benches/model_ideal.py

# CPU time of the whole-modulator run at tt, recorded in doc/benchmark.rst
benchmark: modulator
	$(PYTHON) benches/record_benchmark.py build/signoff/modulator.sim.modulator/spec/modulator/tt

clean:
	rm -rf build
