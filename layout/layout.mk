# Drawn cells: each drawn by its Magic script, extracted and checked by signoff

MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_JOBS ?= 4

.PHONY: layout layout-plot

# core.spice is hierarchical, so it goes stale with its subcells' sheets too
build/xschem/core.spice: xschem/amp.sch xschem/colsrc.sch

# Magic stops a script at its first error and still exits 0, so the old GDS is removed first
# and the log is checked after.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.magic.log 2>&1
	@if grep -q '^Error' build/layout/$*.magic.log || [ ! -s $@ ]; then tail -n 20 build/layout/$*.magic.log; rm -f $@; exit 1; fi

# the column places the pixel's GDS as it stands
build/layout/column.gds: build/layout/pixel.gds

# each drawn cell: extraction, then DRC and LVS in its own configuration
layout: netlists $(DRAWN_GDS)
	@set -e; for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || echo "layout: no extracted netlist of $$cell, the lvs check below says why"; \
	  signoff run signoff/$$cell.toml --only drc,lvs -v -j $(LAYOUT_JOBS) | tee build/layout/$$cell.checks.log; \
	  grep -q '^PASS  drc' build/layout/$$cell.checks.log && grep -q '^PASS  lvs' build/layout/$$cell.checks.log \
	    || { echo "layout: $$cell fails DRC or LVS"; exit 1; }; \
	done

# doc/plots/CELL_layout.png from each GDS, through KLayout's Python module
define PLOT_LAYOUT
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
endef
export PLOT_LAYOUT

# image size in pixels (width height); cells not named here get 600 x 600
PLOT_SIZE_core := 1100 480
PLOT_SIZE_colsel := 600 280
PLOT_SIZE_lvlsh := 1000 580
PLOT_SIZE_pixel := 400 672
PLOT_SIZE_column := 60 1600
PLOT_SIZE_colclamp := 300 680

# doc/plots/pixel_strip.png: four pixels abutted at the row pitch, as in the column
define PLOT_STRIP
import sys
import klayout.db as db
import klayout.lay as lay
layout = db.Layout()
layout.read(sys.argv[1])
pixel = layout.top_cell()
strip = layout.create_cell("pixel_strip")
pitch = round(float(sys.argv[3]) / layout.dbu)
for row in range(4):
    strip.insert(db.CellInstArray(pixel.cell_index(), db.Trans(0, row * pitch)))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.select_cell(strip.cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 260, 1700)
endef
export PLOT_STRIP
PIXEL_PITCH = $(shell sed -n 's/^set height //p' layout/pixel.tcl)

layout-plot: $(DRAWN_GDS)
	@mkdir -p doc/plots
	$(foreach cell,$(DRAWN),$(PLOT_PYTHON) -c "$$PLOT_LAYOUT" build/layout/$(cell).gds doc/plots/$(cell)_layout.png $(or $(PLOT_SIZE_$(cell)),600 600) &&) true
	$(PLOT_PYTHON) -c "$$PLOT_STRIP" build/layout/pixel.gds doc/plots/pixel_strip.png $(PIXEL_PITCH)
