# meldflash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/flash.toml

.PHONY: all typical test pytest signoff blocks clean

all: typical

# whole circuit at the typical corner
typical:
	$(SIGNOFF) sim $(CONFIG) sine --corner tt
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt
	$(SIGNOFF) sim $(CONFIG) idle --corner tt

# what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# block benches, typical corner, by hand
blocks:
	mkdir -p build/blocks
	cd benches/blocks && for bench in clockgen core switches; do \
	    ngspice -b $$bench.sp > ../../build/blocks/$$bench.log 2>&1 || exit 1; \
	    grep -E '^[a-z_0-9]+ += ' ../../build/blocks/$$bench.log; \
	done

clean:
	rm -rf build spec
