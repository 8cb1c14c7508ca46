# posxtal_core layout and its LVS schematic

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_BLOCKS := posxtal_gain posxtal_rbias posxtal_reg posxtal_buf
PYTHON ?= python3

.PHONY: layout layout-image extract

layout: build/layout/posxtal_core.gds build/layout/posxtal_core.spice

extract: build/extracted/posxtal_core.reduced.spice

layout-image: doc/posxtal_core_layout.png

# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0). Both go over the heads and body
# of each resistor cell, grown by 0.18 um as the kit's cells draw them, with the gaps between segments closed.
define RESISTOR_BLOCKS
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
poly, body = layout.layer(5, 0), layout.layer(128, 0)
blocks = {"rppd_": [layout.layer(111, 0)], "rhigh_": [layout.layer(111, 0), layout.layer(7, 0)]}
grow, close = int(0.18 / layout.dbu), int(0.16 / layout.dbu)
for cell in layout.each_cell():
    for prefix, layers in blocks.items():
        if cell.name.startswith(prefix):
            region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged()
            region = region.sized(grow + close).sized(-close)
            for layer in layers:
                cell.shapes(layer).insert(region)
layout.write(sys.argv[1])
endef
export RESISTOR_BLOCKS

define LAYOUT_IMAGE
import os
import sys
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1200, 480)
endef
export LAYOUT_IMAGE

# Magic reads commands from its input once the script ends or fails, so it gets none.
build/layout/posxtal_core.gds: layout/posxtal_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/posxtal_core.magic.log 2>&1
	@test -s $@ || { echo "$@: not written"; tail -n 20 $(@D)/posxtal_core.magic.log; exit 1; }
	$(PYTHON) -c "$$RESISTOR_BLOCKS" $@ || { rm -f $@; exit 1; }

# The drawn block has no estimated wire loads, so the cparasitic lines go.
build/layout/posxtal_core.spice: $(CORE_BLOCKS:%=build/netlist/%.spice) spice/posxtal_core.spice
	@mkdir -p $(@D)
	cat $^ | sed -e '/cparasitic/d' > $@

# signoff's own extraction, reduced for the long transients of signoff/posxtal.toml
build/extracted/posxtal_core.spice: build/layout/posxtal_core.gds build/layout/posxtal_core.spice signoff/posxtal_core.toml
	signoff extract signoff/posxtal_core.toml posxtal_core
	@test -s $@ || { echo "$@: not written"; exit 1; }

build/extracted/posxtal_core.reduced.spice: build/extracted/posxtal_core.spice posxtal/reduce.py
	$(PYTHON) -m posxtal.reduce $< $@

doc/posxtal_core_layout.png: build/layout/posxtal_core.gds
	$(PYTHON) -c "$$LAYOUT_IMAGE" $< $@
