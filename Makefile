# Layout kit and column readout
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/column.toml

.PHONY: all gds check test lock signoff clean

all: gds

# Python dependencies, pinned in pyproject.toml
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Every GDS and netlist the configurations list
gds: $(VENV)/.installed
	$(PY) -m tuplecolumn.build signoff/primitives.toml

test: gds
	$(PY) -m pytest -q

lock:
	signoff lock

# Open items first, so they show even when a later step fails
check: gds
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(PY) -m pytest -q
	signoff lock
	signoff run signoff/primitives.toml
	signoff run signoff/column.toml

clean:
	rm -rf build
