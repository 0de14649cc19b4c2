#------------------------------------------------------------------------------
# Makefile  Entry points of the bandpass modulator project
#------------------------------------------------------------------------------
PYTHON        ?= python3
SIGNOFF       ?= signoff
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP         := build/.setup
MODULATOR_RUN := build/signoff/modulator.sim.modulator/spec/modulator/tt

.PHONY: all setup test unit layout extract layout-plot signoff modulator model-ideal noise-estimate candidate-layout benchmark solver-check crossed crossed-long crossed-table clean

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
test: unit layout extract signoff

unit: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) layout extract
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Drawn layouts: KLayout scripts on the kit's PCells, GDS into build/gds
# ------------------------------------------------------------------------------
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/si_int2.gds

build/gds/si_int2.gds: layout/si_int2.py cells/si_int2.spice cells/si_memcell.spice
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/si_int2.py -rd out=$@

# the folded candidate's drawing, signed off by hand with
# signoff run benches/candidates/si_int2_folded.toml (outside CI)
candidate-layout:
	@mkdir -p build/candidates/gds
	$(KLAYOUT) -zz -r layout/candidates/si_int2_folded.py -rd out=build/candidates/gds/si_int2.gds

# Magic's netlist of si_int2 with its parallel fingers merged, which every deck
# simulates. The empty entry keeps signoff extract from returning this file itself.
extract: build/pex/si_int2.spice

build/pex/si_int2.spice: build/gds/si_int2.gds scripts/merge_fingers.py signoff/si_int2.toml
	$(SIGNOFF) extract -D extracted= signoff/si_int2.toml si_int2 --to build/magic
	$(PYTHON) scripts/merge_fingers.py build/magic/si_int2.spice $@ cells/si_int2.spice cells/si_memcell.spice

# The picture of the layout in the notes (doc/plots/si_int2_layout.png) is
# drawn from the built GDS by layout/plot_layout.py; it is committed.
layout-plot: build/gds/si_int2.gds
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/plots/si_int2_layout.png

# ------------------------------------------------------------------------------
# Main job: whole modulator on transistors at tt, fitted tone and spectrum
# ------------------------------------------------------------------------------
# signoff sim exits 1 while a row of the testbench is unmeasured (model_agreement is
# not built), so its verdict is reported and the plot is still drawn from the bits.
# The progress lines come from the raw file that ngspice streams.
modulator: $(SETUP) extract
	@echo "== whole modulator at tt on transistors, 19 to 46 minutes of one core, by the machine's speed"
	@rm -rf $(MODULATOR_RUN)
	@$(PYTHON) scripts/progress.py $(MODULATOR_RUN)/modulator.raw & watcher=$$!; \
	  $(SIGNOFF) sim signoff/modulator.toml modulator --corner tt --samples 0 || \
	  echo "== some rows of the modulator testbench are not met or not measured, see signoff/pending"; \
	  kill $$watcher 2>/dev/null; true
	$(PYTHON) scripts/plot_bits.py $(MODULATOR_RUN)/bits.txt doc/plots/modulator_tt.png

model-ideal: $(SETUP)
	$(PYTHON) benches/model_ideal.py

# sampled and tap noise of the drawn si_int2 at tt, an estimate, outside CI
noise-estimate: $(SETUP) extract
	$(SIGNOFF) sim benches/noise.toml noise --corner tt --samples 0 --out build/noise

# CPU time of the whole-modulator run at tt, recorded in doc/benchmark.rst
benchmark: modulator
	$(PYTHON) scripts/record_benchmark.py $(MODULATOR_RUN)

# tone at tt against reltol 1e-4 and a bounded step, recorded in doc/solver_check.rst
solver-check: modulator
	$(PYTHON) scripts/solver_check.py $(MODULATOR_RUN)

# ------------------------------------------------------------------------------
# Crossed corners, outside CI: each block's shortest testbench at corners that
# cross process, supply, temperature and passives (benches/crossed/crossed.toml),
# against the sign-off limits; the table goes to doc/crossed_corners.rst
# ------------------------------------------------------------------------------
CROSSED_BENCHES ?= clkgen comparator si_input integrator
CROSSED_JOBS    ?= 3

CROSSED_VALUES  := build/crossed/spec/values.csv,build/crossed_long/spec/values.csv

crossed: $(SETUP)
	-$(SIGNOFF) sim benches/crossed/crossed.toml $(CROSSED_BENCHES) -j $(CROSSED_JOBS) \
	  --samples 0 --out build/crossed
	$(MAKE) --no-print-directory crossed-table

# the stability and resonator testbenches at the same corners, the longest (after crossed)
crossed-long: $(SETUP)
	-$(SIGNOFF) sim benches/crossed/crossed.toml stability resonator -j $(CROSSED_JOBS) \
	  --samples 0 --out build/crossed_long
	$(MAKE) --no-print-directory crossed-table

crossed-table:
	$(PYTHON) scripts/crossed_table.py benches/crossed/crossed.toml $(CROSSED_VALUES) \
	  "make crossed; make crossed-long" doc/crossed_reading.rst > doc/crossed_corners.rst

clean:
	rm -rf build
