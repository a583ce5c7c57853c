PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/spilda.toml
BENCHES := ac thd dr testmode idd startup loop function supply trim
BLOCKS := core_block log_in_block ptat_block
CROSSINGS = $(shell $(PYTHON) crossings/grid.py --names | tr ' ' ,)
# dr takes about 20 minutes a corner on one core, so it is judged at the locked corners only
CROSSING_BENCHES ?= $(filter-out dr,$(BENCHES)) $(BLOCKS)
JOBS ?= 6

.PHONY: setup sim blocks crossings test unit matching signoff clean

# the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# every bench once at the typical corner, no mismatch samples
sim: layout model
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench || exit 1; done

# the block benches, whose figures no row judges, at the typical corner
blocks: layout model
	for bench in $(BLOCKS); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/sim/$$bench || exit 1; done

# every bench over the grid of crossings/crossings.toml, outside CI; a bench whose rows miss is listed
# and the rest go on, but every run must have finished before the note's tables are written
crossings: layout model
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || echo "missed or failed: $$bench"; \
	done
	$(PYTHON) crossings/table.py --runs build/crossings --benches "$(CROSSING_BENCHES)" --note doc/notes/crossings.md

test: unit matching signoff

unit:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests && echo "time: unit tests $$(( $$(date +%s) - start )) s"

# common centroid, end dummies and equal metal of the matched rows in the drawn core
# PYTHONPATH points at this tree's package, because the editable install points at the tree it was
# installed from, and a fault's copy must run its own code
matching: layout
	PYTHONPATH=python $(PYTHON) -m spilda.matching build/gds/core.gds

# only SIGNOFF PASS is signed off; OPEN exits 0 with the open items listed
signoff: layout model
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@start=$$(date +%s); signoff run $(CONFIG) && echo "time: signoff run $(CONFIG) $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run signoff/core.toml && echo "time: signoff run signoff/core.toml $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build

.PHONY: layout picture model

# the Verilog-A model, which signoff/spilda.toml loads
model:
	mkdir -p build/model
	openvaf model/spilda.va -o build/model/spilda.osdi

# the drawn core, which signoff/core.toml reads
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py build/gds/core.gds

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/core.gds doc/core_layout.png

.PHONY: plots

PLOT_TEMPERATURES := 0 10 20 27 40 50 60 70
PLOT_SAMPLES := 30
SWEEP ?= model/sweep.csv

# the datasheet's figures in doc/figures, from runs in build/plots and the THD sweep in SWEEP
plots: JOBS := 3
plots: picture model
	mkdir -p build/plots
	signoff sim $(CONFIG) ac --corner tt,slow,fast --samples 0 -j $(JOBS) --out build/plots/ac
	signoff sim $(CONFIG) ac --corner tt --samples $(PLOT_SAMPLES) -j $(JOBS) --out build/plots/samples
	signoff sim $(CONFIG) startup --corner tt,slow,fast --samples 0 -j $(JOBS) --out build/plots/startup
	signoff sim $(CONFIG) supply --corner tt,slow,fast --samples 0 -j $(JOBS) --out build/plots/supply
	printf '%s\n' $(PLOT_TEMPERATURES) | xargs -P $(JOBS) -n 1 sh -c 'signoff sim $(CONFIG) ac --corner tt --samples 0 \
	  --at temp=$$0 --at temp_c=$$0 -j 1 --out build/plots/temperature/$$0 > build/plots/temperature_$$0.log 2>&1 \
	  || { echo "failed: temperature $$0, see build/plots/temperature_$$0.log"; exit 1; }'
	$(PYTHON) doc/figures/plots.py --runs build/plots --sweep $(SWEEP) --samples $(PLOT_SAMPLES) \
	  --temperatures $(PLOT_TEMPERATURES) --out doc/figures

.PHONY: sweep

# the model's modulation-index sweep at each corner, beside the transistor channel at m = 0.5, and the
# model at tt without each of its terms
sweep: layout model
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 3 --out build/sweep/model
	signoff sim $(CONFIG) thd --corner tt,slow,fast --samples 0 -j 3 --out build/sweep/thd
	$(PYTHON) model/sweep.py build/sweep model/sweep.csv model/terms.csv
