PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
# the package runs from this tree's src, so that a patched copy runs its own sources
AQUEDUCT := PYTHONPATH=src $(BIN)/python -m aqueduct.cli
# test workers, one a core; each ngspice run is single threaded
JOBS ?= $(shell nproc)

.PHONY: all setup size views shields extraction-report mismatch mismatch200 mismatch200-extracted benchmark study crossings test signoff tables benches clean

all: views

setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/bias_tree.json: $(STAMP) $(wildcard src/aqueduct/*.py src/aqueduct/sizing/*.py src/aqueduct/layout/*.py) src/aqueduct/analysis/capacitance.py src/aqueduct/analysis/wiring_table.py $(wildcard tables/*.csv) tables/wiring.json
	$(AQUEDUCT) size --tables tables --out $@

size: build/bias_tree.json

views: build/bias_tree.json
	$(AQUEDUCT) build --sized build/bias_tree.json --out build

# the project's own check of the block's shields, plates and guard rings
shields: views
	$(AQUEDUCT) check shields build/gds/bias_tree.gds

# the 40-sample proof that the tests read; the 200-sample run decides the
# 20 % agreement of sigmas; both run in the chunks that the benchmark chose
build/mismatch/report.json: build/bias_tree.json tables/benchmark.json
	$(AQUEDUCT) mismatch --sized build/bias_tree.json --samples 40 --seed 1 --out build/mismatch

mismatch: build/mismatch/report.json

mismatch200: views
	$(AQUEDUCT) mismatch --sized build/bias_tree.json --samples 200 --seed 1 --out build/mismatch200 --decide

# the same on the block's extracted netlist, beside the schematic's
mismatch200-extracted: views
	signoff extract signoff/bias_tree.toml bias_tree
	$(AQUEDUCT) mismatch --sized build/bias_tree.json --samples 200 --seed 1 --extracted build/extracted/bias_tree.spice --out build/mismatch200_extracted --decide

# remakes the committed record that chooses the Monte Carlo's chunk
benchmark: views
	PYTHONPATH=src $(BIN)/python -m aqueduct.analysis.benchmark --sized build/bias_tree.json --out build/benchmark --record tables/benchmark.json

# runs outside CI: the window with the card's res_xhigh_po TC, and the dc
# bench at the resistor corners against every process
study: views
	$(AQUEDUCT) study resistor-tc --out build/study/resistor_tc

crossings: views
	$(AQUEDUCT) crossings --out build/crossings

# the extraction tests share sign-off's folders, so they run on one worker
test: views mismatch
	PYTHONPATH=src $(BIN)/python -m pytest -q -n $(JOBS) --dist loadgroup

signoff: views
	signoff run signoff/bias_tree.toml

# remakes the committed wiring table from the drawn core, which the sizer's bypass stage adds
wiring: views
	$(AQUEDUCT) wiring --config signoff/bias_tree.toml --markdown doc/wiring_report.md --table tables/wiring.json

# remakes doc/extraction_report.md: both sign-off runs, the supply decks without each wiring group, the document
extraction-report: views
	$(AQUEDUCT) extraction-report --run --study

# committed sources, remade only on purpose
tables: $(STAMP)
	$(AQUEDUCT) tables --out tables

benches: $(STAMP)
	PYTHONPATH=src $(BIN)/python -m aqueduct.benches --out benches

clean:
	rm -rf build
