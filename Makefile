# meldflash
SIGNOFF ?= signoff
CONFIG := signoff/flash.toml
BLOCKS := signoff/blocks.toml
COMPARATOR := signoff/comparator.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORES ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all typical ramp test pytest signoff blocks tools layout layout-plot extraction datasheet clean

all: typical

# check the tools before anything simulates
tools:
	@for tool in ngspice signoff magic patch python3 iverilog vvp yosys openroad klayout; do \
	    command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "make: no OpenROAD flow under $${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }
	@test -f "$$(dirname $$(command -v ngspice))/../lib/ngspice/ivlng.so" || { echo "make: ngspice has no ivlng.so for d_cosim" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "make: no sky130A kit under $(PDK_ROOT)" >&2; exit 1; }

# install the measurement package in its own environment
$(VENV)/installed: pyproject.toml | tools
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# whole circuit at the typical corner: the sine and the idle current
typical: extraction
	$(SIGNOFF) sim $(CONFIG) idle --corner tt
	$(SIGNOFF) sim $(CONFIG) sine --corner tt

# whole-circuit thresholds at the typical corner, about 3 minutes on an idle machine
ramp: extraction
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt

# what CI runs
test: pytest signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -v tests

# The whole-circuit configuration is the longest, so it starts first, and the block and
# comparator configurations run beside it on one core.
signoff: extraction
	$(SIGNOFF) run -j $(CORES) $(CONFIG) > build/flash.log 2>&1 & flash=$$!; \
	$(SIGNOFF) run -j 1 $(BLOCKS); blocks=$$?; \
	$(SIGNOFF) run -j 1 $(COMPARATOR); comparator=$$?; \
	wait $$flash; flash=$$?; \
	cat build/flash.log; \
	echo "make: blocks exit $$blocks, comparator exit $$comparator, flash exit $$flash"; \
	test $$blocks -eq 0 -a $$comparator -eq 0 -a $$flash -eq 0

# block benches at the crossed corners
blocks: $(VENV)/installed
	$(SIGNOFF) run $(BLOCKS)

# drawn comparator: the GDS from its Magic script, and a plot of it for the documents
layout: tools
	@mkdir -p build/layout
	rm -f build/layout/flash_comparator.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/flash_comparator.tcl < /dev/null > build/layout/flash_comparator.log 2>&1
	@grep '^layout:' build/layout/flash_comparator.log
	@test -s build/layout/flash_comparator.gds || { echo "make: no GDS, see build/layout/flash_comparator.log" >&2; exit 1; }

layout-plot: layout
	klayout -zz -r layout/plot.py

# The whole-circuit benches simulate the extraction with each device's drawn fingers
# merged into one multiplied device, which runs about 1.6 times faster.
extraction: layout $(VENV)/installed
	$(SIGNOFF) extract $(COMPARATOR) flash_comparator
	$(PYTHON) -m meldflash.netlist build/extracted/flash_comparator.spice build/extracted/flash_comparator_merged.spice

# datasheet plots from the last whole run of signoff/flash.toml
$(VENV)/doc-installed: $(VENV)/installed
	$(PYTHON) -m pip install --quiet -e ".[doc]"
	touch $@

datasheet: $(VENV)/doc-installed
	$(PYTHON) doc/plots.py --root .

clean:
	rm -rf build spec
