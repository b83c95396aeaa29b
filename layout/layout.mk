# Readout core layout: drawn by Magic, extracted and checked by signoff

MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CONFIG := signoff/core.toml
CORE_GDS    := build/layout/core.gds
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_JOBS ?= 4

.PHONY: layout layout-plot

# core.spice is hierarchical, so it goes stale with its subcells' sheets too
build/xschem/core.spice: xschem/amp.sch xschem/colsrc.sch

# Magic stops a script at its first error and still exits 0, so the old GDS is removed first
# and the log is checked after.
$(CORE_GDS): layout/core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q '^Error' build/layout/magic.log || [ ! -s $@ ]; then tail -n 20 build/layout/magic.log; rm -f $@; exit 1; fi

layout: netlists $(CORE_GDS)
	signoff extract $(CORE_CONFIG) core || echo "layout: no extracted netlist, the lvs check below says why"
	signoff run $(CORE_CONFIG) --only drc,lvs -v -j $(LAYOUT_JOBS) | tee build/layout/checks.log
	@grep -q '^PASS  drc' build/layout/checks.log && grep -q '^PASS  lvs' build/layout/checks.log

# doc/plots/core_layout.png from the GDS, through KLayout's Python module
define PLOT_LAYOUT
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1100, 480)
endef
export PLOT_LAYOUT

layout-plot: $(CORE_GDS)
	@mkdir -p doc/plots
	$(PLOT_PYTHON) -c "$$PLOT_LAYOUT" $(CORE_GDS) doc/plots/core_layout.png
