# haytail

PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff

# The sources run from src/ directly, so that a patched copy of the tree runs its own code.
export PYTHONPATH := $(CURDIR)/src

CORNERS := tt ss ff sf fs
TABLES := $(CORNERS:%=build/tables/%.npz)
SWEEP := src/haytail/spice.py src/haytail/gmid/sweep.py src/haytail/gmid/sweep.sp.j2 src/haytail/gmid/grid.toml
JOBS ?= $(shell nproc)

PAIRS := ht_pair_n ht_pair_p
GDS := $(PAIRS:%=build/gds/%.gds)
NETLISTS := $(PAIRS:%=cells/%.spice)

HAND_CORNERS := $(foreach corner,$(CORNERS),$(corner)_27 $(corner)_m40 $(corner)_85)
HAND_RUNS := $(HAND_CORNERS:%=build/hand_sizing/%.json)
HAND_DECK := src/haytail/spice.py $(wildcard src/haytail/hand/*.py) src/haytail/hand/pair_op.sp.j2 sizing/hand.toml

DESIGN := build/design.json
TYPICAL := tt_27

.PHONY: all venv tables size netlists layout guard-rings sim prediction-test signoff pair-report cmrr-report test clean

all: tables size netlists layout guard-rings sim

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

size: tables
	$(MAKE) --no-print-directory $(DESIGN)

$(DESIGN): $(TABLES) $(wildcard sizing/*.toml) $(wildcard src/haytail/design/*.py) \
		src/haytail/gmid/__init__.py | venv
	$(PY) -m haytail.design --out $@

# the pair devices at the 15 corners, one ngspice run a corner, then the report's tables
.PHONY: hand-sizing
hand-sizing: venv
	$(MAKE) --no-print-directory -j $(JOBS) $(HAND_RUNS)
	$(PY) -m haytail.hand tables --runs build/hand_sizing --out build/hand_sizing/tables.md

build/hand_sizing/%.json: $(HAND_DECK) | venv
	$(PY) -m haytail.hand run $* --out $@

netlists: size
	$(PY) -m haytail.netlist --design $(DESIGN)

layout: venv
	$(PY) -m haytail.layout --out build/gds $(PAIRS)

guard-rings: layout
	$(PY) -m haytail.layout.guardring $(GDS)

# every bench at the typical corner, on the schematics; the pair cells' symmetry bench only
# means anything on their extracted netlists
sim: netlists layout
	$(SIGNOFF) sim signoff/haytail_ota.toml tail --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml op --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml loop --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml tailloop --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml tailloop_cells --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml cmrr --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml psrr --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml noise --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml step --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml handover --schematic --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/haytail_ota.toml pair_cm --corner $(TYPICAL)

# each chosen mirror and IB sink against a 40-sample fixed-seed Monte Carlo of its own pair
.PHONY: mismatch-check
mismatch-check: size
	$(PY) -m haytail.design.mismatch design --design $(DESIGN)

# predictions of the sizing record against ngspice, at the typical corner
prediction-test: netlists
	$(PY) -m haytail.design.check --design $(DESIGN) --corner $(TYPICAL)

# the noise prediction alone against the noise bench, for a fault that moves only the noise
.PHONY: noise-prediction-test
noise-prediction-test: netlists
	$(PY) -m haytail.design.check --design $(DESIGN) --corner $(TYPICAL) --figure vn_rms

signoff: netlists layout guard-rings
	$(SIGNOFF) run signoff/haytail_ota.toml

# the cmrr row with its 40 samples at 0.9 V, 40 samples at 0.6 V at two corners, the N loop at
# 10 kHz, the same on a copy of the sources with the min-L fault planted, and the deep-N-well
# study. signoff sim exits 1 on the 0.6 V samples, because it holds them to the cmrr_mismatch row's
# 60 dB, which is not their row; the report reads every run it needs and fails on any that is
# missing. Every cmrr run here sets study=1, so that it prints the slope of Gm and the points
# around 0.6 V that the rows' own runs leave out.
CMRR_FAULT := build/fault_min_l_cmrr
CMRR_SIM := $(SIGNOFF) sim signoff/haytail_ota.toml cmrr --schematic --at study=1
LOOP_RUNS := $(SIGNOFF) sim signoff/haytail_ota.toml tail --schematic --corner $(TYPICAL) \
	--out build/signoff/cmrr_tail && $(SIGNOFF) sim signoff/haytail_ota.toml tailloop --schematic \
	--corner $(TYPICAL) --at vcm=0.9 --out build/signoff/cmrr_tailloop
LOOP_LOGS := build/signoff/cmrr_tail/spec/tail/$(TYPICAL) \
	build/signoff/cmrr_tailloop/spec/tailloop/$(TYPICAL)_vcm_0.9

cmrr-report: netlists layout
	$(CMRR_SIM) --out build/signoff/cmrr_row
	-$(CMRR_SIM) --corner tt_27 --at vcm=0.6 --samples 40 --out build/signoff/cmrr_low_tt_27
	-$(CMRR_SIM) --corner fs_m40 --at vcm=0.6 --samples 40 --out build/signoff/cmrr_low_fs_m40
	$(LOOP_RUNS)
	rm -rf $(CMRR_FAULT)
	mkdir -p $(CMRR_FAULT)/build
	cp -r Makefile requirements.txt src sizing cells benches signoff tests $(CMRR_FAULT)/
	cp -r build/tables $(DESIGN) $(CMRR_FAULT)/build/
	patch -p1 -d $(CMRR_FAULT) < tests/faults/min_l_tail.patch
	$(MAKE) --no-print-directory -C $(CMRR_FAULT) netlists VENV=$(CURDIR)/$(VENV)
	-cd $(CMRR_FAULT) && $(CMRR_SIM) --out build/signoff/cmrr_row
	cd $(CMRR_FAULT) && $(LOOP_RUNS)
	$(MAKE) --no-print-directory dnw-study
	$(PY) -m haytail.cmrr report --row build/signoff/cmrr_row/spec/cmrr \
		--low tt_27 build/signoff/cmrr_low_tt_27/spec/cmrr \
		--low fs_m40 build/signoff/cmrr_low_fs_m40/spec/cmrr \
		--fault $(CMRR_FAULT)/build/signoff/cmrr_row/spec/cmrr \
		--design $(DESIGN) --loop $(LOOP_LOGS) --fault-loop $(addprefix $(CMRR_FAULT)/,$(LOOP_LOGS)) \
		--study build/study_dnw/cmrr_dnw.md --out reports/cmrr.md --plot reports/cmrr.png

# the N pair in its own P-well over deep N-well, body on TAIL, beside the drawn design, on the
# schematics, with the prediction of both. A study row may fail, and signoff sim then exits 1, so
# the report reads every run it needs, the drawn design's cmrr row from cmrr-report included, and
# fails on any that is missing.
DNW_CELLS := build/study_dnw/cells
DNW_SIM := $(SIGNOFF) sim signoff/study_dnw.toml
DNW_POINTS := --at vcm=0.6,0.9,1.2

.PHONY: dnw-study
dnw-study: netlists layout
	$(PY) -m haytail.dnw netlists --gds build/gds/ht_pair_n.gds --cells cells --out $(DNW_CELLS)
	$(PY) -m haytail.design.cmrr study --gds build/gds/ht_pair_n.gds --out build/study_dnw/prediction.json
	-$(DNW_SIM) cmrr --schematic $(DNW_POINTS) --at study=1 --samples 0 --out build/signoff/dnw_cmrr
	-$(DNW_SIM) cmrr --schematic --corner tt_27 --at vcm=0.9 --at study=1 --samples 40 \
		--out build/signoff/dnw_cmrr_mismatch
	-$(DNW_SIM) tailloop --schematic $(DNW_POINTS) --out build/signoff/dnw_tailloop
	-$(SIGNOFF) sim signoff/haytail_ota.toml tailloop --schematic $(DNW_POINTS) --out build/signoff/dnw_drawn_tailloop
	$(PY) -m haytail.dnw report --drawn-cmrr build/signoff/cmrr_row/spec/cmrr \
		--study-cmrr build/signoff/dnw_cmrr/spec/cmrr \
		--study-mismatch build/signoff/dnw_cmrr_mismatch/spec/cmrr \
		--drawn-tailloop build/signoff/dnw_drawn_tailloop/spec/tailloop \
		--study-tailloop build/signoff/dnw_tailloop/spec/tailloop \
		--gds build/gds/ht_pair_n.gds --cells $(DNW_CELLS) \
		--prediction build/study_dnw/prediction.json --out build/study_dnw/cmrr_dnw.md

# the psrr, noise and step benches at every corner on the schematics, and the tables and noise
# plot of the whole-OTA report that they make, beside the sizing record's noise prediction
FOLLOWER_SIM := $(SIGNOFF) sim signoff/haytail_ota.toml
FOLLOWER_RUNS := build/signoff/follower

.PHONY: follower-report
follower-report: netlists
	$(FOLLOWER_SIM) psrr --schematic --out $(FOLLOWER_RUNS)_psrr
	$(FOLLOWER_SIM) noise --schematic --out $(FOLLOWER_RUNS)_noise
	$(FOLLOWER_SIM) step --schematic --out $(FOLLOWER_RUNS)_step
	$(PY) -m haytail.follower report --psrr $(FOLLOWER_RUNS)_psrr --noise $(FOLLOWER_RUNS)_noise \
		--step $(FOLLOWER_RUNS)_step --design $(DESIGN) --out build/follower/sections.md \
		--plot reports/noise.png

# the specification's slow and cold and fast and hot corners with the MIM capacitors at their low
# and high corners, and the same transistor corners at nominal capacitors, on the schematics and
# outside CI. signoff sim exits 1 on a missed row or a voided run, which the report records, and
# 2 on a configuration it cannot read, which must stop the target before the report reads old
# runs. The cmrr runs leave out the typical corner's mismatch samples.
CROSSINGS := ss_m40_cap_low,ss_m40_cap_high,fs_m40_cap_low,fs_m40_cap_high,ff_85_cap_low,ff_85_cap_high,sf_85_cap_low,sf_85_cap_high
CROSSED := ss_m40,fs_m40,ff_85,sf_85
CROSSINGS_SIM := $(SIGNOFF) sim signoff/crossings.toml
CROSSED_SIM := $(SIGNOFF) sim signoff/haytail_ota.toml
CROSSINGS_RUNS := build/signoff/crossings

.PHONY: crossings
crossings: netlists
	$(CROSSINGS_SIM) op --schematic --corner $(CROSSINGS) --out $(CROSSINGS_RUNS)_op -j 2 || [ $$? -eq 1 ]
	$(CROSSINGS_SIM) loop --schematic --corner $(CROSSINGS) --out $(CROSSINGS_RUNS)_loop -j 2 || [ $$? -eq 1 ]
	$(CROSSINGS_SIM) cmrr --schematic --samples 0 --corner $(CROSSINGS) --out $(CROSSINGS_RUNS)_cmrr -j 2 || [ $$? -eq 1 ]
	$(CROSSINGS_SIM) tailloop --schematic --corner $(CROSSINGS) --out $(CROSSINGS_RUNS)_tailloop -j 2 || [ $$? -eq 1 ]
	$(CROSSED_SIM) op --schematic --corner $(CROSSED) --out $(CROSSINGS_RUNS)_nominal_op -j 2 || [ $$? -eq 1 ]
	$(CROSSED_SIM) loop --schematic --corner $(CROSSED) --out $(CROSSINGS_RUNS)_nominal_loop -j 2 || [ $$? -eq 1 ]
	$(CROSSED_SIM) cmrr --schematic --samples 0 --corner $(CROSSED) --out $(CROSSINGS_RUNS)_nominal_cmrr -j 2 || [ $$? -eq 1 ]
	$(CROSSED_SIM) tailloop --schematic --corner $(CROSSED) --out $(CROSSINGS_RUNS)_nominal_tailloop -j 2 || [ $$? -eq 1 ]
	$(PY) -m haytail.crossings --config signoff/crossings.toml --nominal-config signoff/haytail_ota.toml \
		--runs $(CROSSINGS_RUNS) --out reports/crossings.md

# the loop and tailloop benches at tt_27 run once at each VCM of the cmrr row, and the points
# that the run at 0.9 V steps through held against those separate runs; outside CI
STEPPED_POINTS := 0.6,0.65,0.7,0.75,0.8,0.85,0.9,0.95,1.0,1.05,1.1,1.15,1.2

.PHONY: stepped-case
stepped-case: netlists
	$(SIGNOFF) sim signoff/haytail_ota.toml loop --schematic --corner $(TYPICAL) \
		--at vcm=$(STEPPED_POINTS) --out build/signoff/stepped_loop
	$(SIGNOFF) sim signoff/haytail_ota.toml tailloop --schematic --corner $(TYPICAL) \
		--at vcm=$(STEPPED_POINTS) --out build/signoff/stepped_tailloop
	$(PY) -m haytail.stepped case --bench loop --corner $(TYPICAL) --runs build/signoff/stepped_loop \
		--out tests/cases/stepped/loop_$(TYPICAL).csv
	$(PY) -m haytail.stepped case --bench tailloop --corner $(TYPICAL) \
		--runs build/signoff/stepped_tailloop --out tests/cases/stepped/tailloop_$(TYPICAL).csv

# the pair cells' drain capacitances and common-mode rows, from the last make signoff
pair-report: venv
	$(PY) -m haytail.symmetry --signoff build/signoff/haytail_ota --out reports/pair_symmetry.md

# the prediction test spends a minute or two in ngspice, mostly on one core, so the other
# tests run beside it
test: netlists
	$(MAKE) --no-print-directory -j 2 test-prediction test-others

.PHONY: test-prediction test-others
test-prediction: netlists
	$(PY) -m pytest -q -p no:cacheprovider tests/test_prediction.py

test-others: netlists
	$(PY) -m pytest -q -p no:cacheprovider --ignore tests/test_prediction.py

clean:
	rm -rf build
