# haytail

PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff

# The sources run from src/ directly, so that a patched copy of the tree runs its own code.
export PYTHONPATH := $(CURDIR)/src

PAIRS := ht_pair_n ht_pair_p
GDS := $(PAIRS:%=build/gds/%.gds)
NETLISTS := $(PAIRS:%=cells/%.spice)

.PHONY: all venv netlists layout guard-rings signoff test clean

all: netlists layout guard-rings

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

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
