PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
# the package runs from this tree's src, so that a patched copy runs its own sources
AQUEDUCT := PYTHONPATH=src $(BIN)/python -m aqueduct.cli

.PHONY: all setup size views test signoff tables benches clean

all: views

setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/bias_tree.json: $(STAMP) $(wildcard src/aqueduct/*.py) $(wildcard tables/*.csv)
	$(AQUEDUCT) size --tables tables --out $@

size: build/bias_tree.json

views: build/bias_tree.json
	$(AQUEDUCT) build --sized build/bias_tree.json --out build

test: views
	PYTHONPATH=src $(BIN)/python -m pytest -q

signoff: views
	signoff run signoff/bias_tree.toml

# committed sources, remade only on purpose
tables: $(STAMP)
	$(AQUEDUCT) tables --out tables

benches: $(STAMP)
	PYTHONPATH=src $(BIN)/python -m aqueduct.benches --out benches

clean:
	rm -rf build
