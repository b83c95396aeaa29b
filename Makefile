# lavra-scan: the make targets of the specification (typ corners mc layout model datasheet test).
# xschem netlists and every run go to build/, which is never committed.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON     ?= python3
CONFIG     := signoff/lavra-scan.toml
CELLS      := pixel lvlsh colsel amp colsrc core
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
XSCHEM     := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschem/xschemrc

.PHONY: all netlists typ corners mc layout model datasheet test pytest signoff rtl clean

all: netlists

netlists: $(NETLISTS)

# CI runs with an empty HOME: xschem needs $HOME/.xschem to exist.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$$HOME/.xschem"
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

include rtl/rtl.mk
