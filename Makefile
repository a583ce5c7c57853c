PYTHON ?= python3
CONFIG := signoff/spilda.toml
BENCHES := ac thd dr testmode idd startup loop function
BLOCKS := core_block log_in_block ptat_block

.PHONY: setup sim blocks test unit signoff clean

# the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# every bench once at the typical corner, no mismatch samples
sim:
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench || exit 1; done

# the block benches, whose figures no row judges, at the typical corner
blocks:
	for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench || exit 1; done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# only SIGNOFF PASS is signed off; OPEN exits 0 with the open items listed
signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/core.toml

clean:
	rm -rf build
