PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: all setup size views test signoff clean

all: views

setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/mirror_array.json: $(STAMP) $(wildcard src/aqueduct/*.py)
	$(BIN)/aqueduct size --out $@

size: build/mirror_array.json

views: build/mirror_array.json
	$(BIN)/aqueduct build --sized build/mirror_array.json --out build

test: views
	$(BIN)/python -m pytest -q

signoff: views
	signoff run signoff/bias_tree.toml

clean:
	rm -rf build
