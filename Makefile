PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/spilda.toml
BENCHES := ac thd dr testmode idd startup loop function
BLOCKS := core_block log_in_block ptat_block
CROSSINGS := slow_cold_high_supply fast_hot_low_supply ss_low_rc ff_high_rc slow_hot fast_cold
JOBS ?= 6

.PHONY: setup sim blocks crossings test unit signoff clean

# the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# every bench once at the typical corner, no mismatch samples
sim:
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench || exit 1; done

# the block benches, whose figures no row judges, at the typical corner
blocks:
	for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench || exit 1; done

# every bench at the crossings of crossings/crossings.toml, outside CI; a bench that fails is listed, not fatal
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(BENCHES) $(BLOCKS); do echo $$corner $$bench; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim crossings/crossings.toml $$1 --corner $$0 --samples 0 \
	    --out build/crossings/$$0/$$1 > build/crossings/$$0_$$1.log 2>&1 || echo "failed: $$0 $$1"'

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# only SIGNOFF PASS is signed off; OPEN exits 0 with the open items listed
signoff: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/core.toml

clean:
	rm -rf build

.PHONY: layout picture

# the drawn core, which signoff/core.toml reads
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py build/gds/core.gds

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/core.gds doc/core_layout.png
