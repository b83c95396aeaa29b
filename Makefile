# lavra-scan make targets

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON     ?= python3
CONFIG     := signoff/lavra-scan.toml
CELLS      := pixel lvlsh colsel amp colsrc core colclamp ramp comparator refrow
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
XSCHEM     := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschem/xschemrc
# transistor benches of the rows (typ apart)
BENCHES    := inl settle spread droop leak lag pm power lvlsh
JOBS       ?= $(shell nproc)
# drawn cells, each with layout/CELL.tcl and signoff/CELL.toml
DRAWN      := core colsel lvlsh pixel column colclamp
DRAWN_GDS  := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists pydeps typ corners mc layout model datasheet test pytest signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# CI runs with an empty HOME: xschem needs $HOME/.xschem to exist.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$$HOME/.xschem"
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $*: a symbol is missing"; rm -f $@; exit 1; }

# the Python packages that the benches' post scripts and the tests import, installed when missing
pydeps:
	@$(PYTHON) -c "import numpy, spicelib, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole channel at typical, through the sequencer
typ: pydeps netlists rtl $(DRAWN_GDS)
	signoff sim $(CONFIG) typ --corner tt --out build/signoff/typ
	@grep -E '^(read|wrong_reads|hold_span_v|hold_errors|gain)' build/signoff/typ/spec/typ/tt/post.log

# every transistor bench at its corners
corners: pydeps netlists rtl $(DRAWN_GDS)
	signoff sim $(CONFIG) $(BENCHES) --samples 0 -j $(JOBS) --out build/signoff/corners
	@cat build/signoff/corners/spec/table.md

# mismatch, 20 samples at typical (one command: signoff sim empties its folder)
mc: pydeps netlists $(DRAWN_GDS)
	signoff sim $(CONFIG) inl settle offset offset_frame --corner tt --samples 20 -j $(JOBS) --out build/signoff/mc
	@cat build/signoff/mc/spec/table.md

# read-chain model at every corner
model: pydeps netlists $(DRAWN_GDS)
	signoff sim $(CONFIG) model -j $(JOBS) --out build/signoff/model
	@cat build/signoff/model/spec/table.md

# doc/datasheet.md and doc/plots, from the last signoff run and make mc (each made if missing)
datasheet: pydeps | build/signoff/lavra-scan/report.json build/signoff/mc/spec/values.csv
	$(PYTHON) -m lavra.datasheet

build/signoff/lavra-scan/report.json:
	$(MAKE) signoff

build/signoff/mc/spec/values.csv:
	$(MAKE) mc

pytest: pydeps
	$(PYTHON) -m pytest -q tests

# drawn cells, then the channel
signoff: pydeps netlists rtl $(DRAWN_GDS)
	@echo "signoff/pending (items not met or not built yet):"; \
	  if [ -s signoff/pending ]; then cat signoff/pending; else echo "  none"; fi
	@set -e; for cell in $(DRAWN); do signoff run signoff/$$cell.toml -j $(JOBS); done
	signoff run $(CONFIG) -j $(JOBS)

test: pytest signoff

clean:
	rm -rf build

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk
