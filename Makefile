VENV := $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
export PYTHON
SYSTEM_PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PYTHONPATH := $(CURDIR)/src
TIMED := $(PYTHON) -m epoch_trim.timed

CELLS := ep_holdbuf_1 ep_dly4_1 ep_celem2_1 ep_maj3_1 ep_xor3_1 ep_pdly4_2h
# generator cases of our own in tests/cases/cells, built here so that the tests read their reports
CASES := maj3_mirror aoi_mux2 long_channel_pair stack2_inverter three_gate_stack tgate_mux2 tight_unequal \
    long_columns_a stack2_stack3_one_input notch_beside_tight landing_notch mirror_sum stacked_chain8 nand_mux2 \
    pin_beside_join metal2_passed_twice metal2_passed_thrice double_two_crossings
# cells with Liberty, specify delays and a datasheet
MODELLED := ep_holdbuf_1 ep_dly4_1 ep_celem2_1 ep_maj3_1 ep_xor3_1
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
# what the layout generator reads; the characteriser and the Liberty and datasheet writers are left out
SOURCES := $(filter-out $(addprefix src/epoch_trim/,characterise.py logic.py liberty.py datasheet.py readme.py), \
    $(wildcard src/epoch_trim/*.py)) $(wildcard templates/cell.*.j2) block/flow/make_tracks.tcl
CHARACTERISER := src/epoch_trim/characterise.py src/epoch_trim/logic.py signoff/epoch_trim.limits.toml \
    $(foreach cell,$(MODELLED),cells/$(cell)/$(cell).toml) $(wildcard cells/*/kit_*.spice)

.PHONY: all cells cases extract characterise liberty views readme check test signoff clean
.DELETE_ON_ERROR:

all: cells liberty cases

# PYTHON ENVIRONMENT
# Made only when PYTHON is left at its default. pip writes to .venv/setup.log to keep the build quiet.
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/.installed)
PACKAGES = $(shell sed -n '/^dependencies/,/^]/s/^ *"\([A-Za-z0-9_.-]*\).*/\1/p' pyproject.toml)

$(VENV)/.installed: pyproject.toml
	@echo "setup: installing the packages of pyproject.toml into .venv"
	@mkdir -p $(VENV)
	@{ $(SYSTEM_PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install -q -e . ; } >$(VENV)/setup.log 2>&1 || { \
	    echo "setup: pip could not install $(PACKAGES) into .venv; see .venv/setup.log, then run make again"; \
	    exit 1; }
	@touch $@

cells: $(CELLS:%=build/gds/%.gds)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.cdl cells/$$*/$$*.toml $(SOURCES) | $(SETUP)
	$(TIMED) "cell $*" -- $(PYTHON) -m epoch_trim.build $* --out build

# A case that does not build is written to its report, which the tests judge against signoff/pending.
cases: $(CASES:%=build/cases/reports/%.json)

build/cases/reports/%.json: tests/cases/cells/$$*/$$*.cdl tests/cases/cells/$$*/$$*.toml $(SOURCES) | $(SETUP)
	$(TIMED) "case $*" -- $(PYTHON) -m epoch_trim.cases $* --out build/cases

# Characterise the netlist that signoff extracts, as signoff simulates it.
extract: build/extracted/.done
build/extracted/.done: $(MODELLED:%=build/gds/%.gds) $(foreach cell,$(MODELLED),cells/$(cell)/$(cell).cdl) | $(SETUP)
	$(TIMED) extract -- $(SIGNOFF) extract signoff/epoch_trim.toml $(MODELLED)
	touch $@

characterise: build/char/.done
build/char/.done: build/extracted/.done $(CHARACTERISER) | $(SETUP)
	rm -rf build/char
	$(PYTHON) -m epoch_trim.characterise $(MODELLED) --out build/char
	touch $@

liberty: $(CORNERS:%=build/lib/epoch_trim_%.lib) $(foreach cell,$(MODELLED),build/views/$(cell)/$(cell).v) \
    build/views/.datasheets

build/lib/epoch_trim_%.lib: build/char/.done src/epoch_trim/liberty.py templates/library.lib.j2 | $(SETUP)
	$(TIMED) "liberty $*" -- $(PYTHON) -m epoch_trim.liberty $(MODELLED) --corner $* --out build/lib \
	    --cells-dir build/views

build/views/%.v: build/char/.done src/epoch_trim/views.py templates/cell.v.j2 | $(SETUP)
	$(PYTHON) -m epoch_trim.views $(notdir $*) --out build/views

build/views/.datasheets: build/char/.done src/epoch_trim/datasheet.py templates/datasheet.md.j2 doc/tracking.csv | $(SETUP)
	$(TIMED) datasheets -- $(PYTHON) -m epoch_trim.datasheet $(MODELLED)
	touch $@

# Copy the generated views over the committed ones, to be committed.
views: cells liberty
	for cell in $(CELLS); do cp build/views/$$cell/$$cell.lef build/views/$$cell/$$cell.v \
	    build/views/$$cell/$$cell.md cells/$$cell/; done
	mkdir -p lib && cp $(CORNERS:%=build/lib/epoch_trim_%.lib) lib/
	$(PYTHON) -m epoch_trim.readme

# Rewrite the cell table in README.md from the committed reports and signoff/pending.
readme: | $(SETUP)
	$(PYTHON) -m epoch_trim.readme

test: cells cases | $(SETUP)
	$(TIMED) pytest -- $(PYTHON) -m pytest -q tests

signoff: cells liberty | $(SETUP)
	$(TIMED) "signoff epoch_trim" -- $(SIGNOFF) run signoff/epoch_trim.toml

check: cells liberty cases
	status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
