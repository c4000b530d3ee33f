PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PYTHONPATH := $(CURDIR)/src
TIMED := $(PYTHON) -m epoch_trim.timed

CELLS := ep_holdbuf_1 ep_dly4_1
SOURCES := $(wildcard src/epoch_trim/*.py templates/*.j2) block/flow/make_tracks.tcl

.PHONY: all cells views check test signoff clean
.DELETE_ON_ERROR:

all: cells

cells: $(CELLS:%=build/gds/%.gds)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.cdl cells/$$*/$$*.toml $(SOURCES)
	$(TIMED) "cell $*" -- $(PYTHON) -m epoch_trim.build $* --out build

# Copy the generated views over the committed ones, to be committed.
views: cells
	for cell in $(CELLS); do cp build/views/$$cell/$$cell.lef build/views/$$cell/$$cell.v \
	    build/views/$$cell/$$cell.md cells/$$cell/; done

test:
	$(TIMED) pytest -- $(PYTHON) -m pytest -q tests

signoff: cells
	$(TIMED) "signoff epoch_trim" -- $(SIGNOFF) run signoff/epoch_trim.toml

check: cells
	status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
