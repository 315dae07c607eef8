# haytail

PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff

# The sources run from src/ directly, so that a patched copy of the tree runs its own code.
export PYTHONPATH := $(CURDIR)/src

CORNERS := tt ss ff sf fs
TABLES := $(CORNERS:%=build/tables/%.npz)
SWEEP := src/haytail/gmid/sweep.py src/haytail/gmid/sweep.sp.j2 src/haytail/gmid/grid.toml
JOBS ?= $(shell nproc)

PAIRS := ht_pair_n ht_pair_p
GDS := $(PAIRS:%=build/gds/%.gds)
NETLISTS := $(PAIRS:%=cells/%.spice)

.PHONY: all venv tables netlists layout guard-rings signoff test clean

all: tables netlists layout guard-rings

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# one ngspice run a corner, side by side on the cores
tables: venv
	$(MAKE) --no-print-directory -j $(JOBS) $(TABLES)

build/tables/%.npz: $(SWEEP) | venv
	$(PY) -m haytail.gmid.sweep $* --out $@

netlists: venv
	$(PY) -m haytail.netlist

layout: venv
	$(PY) -m haytail.layout --out build/gds $(PAIRS)

guard-rings: layout
	$(PY) -m haytail.layout.guardring $(GDS)

signoff: netlists layout guard-rings
	$(SIGNOFF) run signoff/haytail_ota.toml

test: venv
	$(PY) -m pytest -q

clean:
	rm -rf build
