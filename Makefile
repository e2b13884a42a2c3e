# Layout kit and column readout
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/column.toml

# Reference cells that hold no transistor, checked with --no-devices
NO_DEVICES := cap_array_ref cap_array_small cap_array_units cap_array_odd cap_array_pitch cap_array_split cap_array_split_pitch cap_array_split_shielded cap_array_split_shielded_pitch mim_ref mim_small mim_large mim_narrow bus_ref bus_single bus_eight bus_met2 bus_wide bus_broad bus_short

.PHONY: all gds check test rules coupling lock signoff datasheet crossings pictures clean

all: gds

# Python dependencies, pinned in pyproject.toml
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Every GDS and netlist the configurations list
gds: $(VENV)/.installed
	$(PY) -m tuplecolumn.build $(CONFIGS)

test: gds
	$(PY) -m pytest -q

# Guard-ring rule on every GDS, all of them checked before any failure is returned
rules: gds
	@failed=; \
	for path in build/gds/*.gds; do \
	  name=$$(basename $$path .gds); \
	  case " $(NO_DEVICES) " in *" $$name "*) option=--no-devices ;; *) option= ;; esac; \
	  $(PY) rules/guard_ring.py $$option $$path || failed="$$failed $$name"; \
	done; \
	for name in $(NO_DEVICES); do \
	  [ -f build/gds/$$name.gds ] || { echo "rules: $$name is in NO_DEVICES but has no GDS"; failed="$$failed $$name"; }; \
	done; \
	if [ -n "$$failed" ]; then echo "rules: FAIL:$$failed"; exit 1; fi; \
	echo "rules: every cell passes"

# Coupling limits of the extracted column, devices included
coupling: gds
	signoff extract signoff/column.toml column
	$(PY) rules/coupling.py build/extracted/column.spice --pending signoff/pending

lock:
	signoff lock

# Layout pictures for the docs; gates nothing
pictures: gds
	klayout -zz -r doc/layout_picture.py -rd gds=build/gds/opamp.gds -rd png=doc/opamp_layout.png -rd width=1400
	klayout -zz -r doc/layout_picture.py -rd gds=build/gds/column.gds -rd png=doc/column_layout.png -rd width=500

# The column's datasheet from the long forms of its benches, one nominal run per corner, and the time
# of one extracted column_tran sample on one thread, which only means something on a quiet machine;
# gates nothing
SIM := build/signoff/column.sim
datasheet: gds
	signoff sim signoff/column.toml column_sweep --schematic --samples 0
	signoff sim signoff/column.toml column_psrr --schematic --corner tt --samples 0
	signoff sim signoff/column.toml column_psrr_vddpix --schematic --corner tt --samples 0
	start=$$(date +%s%N); \
	  signoff sim signoff/column.toml column_tran --corner tt --samples 0 -j 1 --out $(SIM).timed > /dev/null && \
	  echo "$$start $$(date +%s%N)" | awk '{printf "%.1f\n", ($$2 - $$1) / 1e9}' > build/column_tran_seconds
	$(PY) benches/datasheet.py --limits signoff/column.limits.toml \
	  --transient-seconds "$$(cat build/column_tran_seconds)" \
	  --sweep $(SIM).column_sweep/spec/column_sweep \
	  --psrr $(SIM).column_psrr/spec/column_psrr \
	  --psrr-vddpix $(SIM).column_psrr_vddpix/spec/column_psrr_vddpix \
	  --run "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes'), schematic, signoff sim" \
	  --out doc/datasheet.md --plot doc/datasheet_sweep.png

# The benches at the corner crossings, 20 samples each; gates nothing
crossings: gds
	$(PY) benches/crossings.py --out doc/crossings.md \
	  --run "on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes')"

# Open items first, so they show even when a later step fails
check: gds
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory coupling
	signoff lock
	signoff run signoff/primitives.toml
	signoff run signoff/column.toml

clean:
	rm -rf build
