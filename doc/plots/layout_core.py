# Drawn core cells from build/layout, stacked in one PNG
#   $PYTHON_EXE doc/plots/layout_core.py   (after make layout)

import os
import sys

import klayout.db as db
import klayout.lay as lay

cells = ["umbra_bit_slice", "umbra_reset_loop", "umbra_comparator"]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
output = "doc/plots/layout_core.png"

# one layout holding each built cell, stacked top to bottom with a gap
core = db.Layout()
core.dbu = 0.001
top = core.create_cell("umbra_core")
y = 0.0
for name in cells:
    path = os.path.join("build/layout", name + ".gds")
    if not os.path.exists(path):
        print(f"skipping {name}: no {path}")
        continue
    part = db.Layout()
    part.read(path)
    source = part.cell(name)
    target = core.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(-box.left, y - box.top)))
    y -= box.height() + 3.0

if y == 0.0:
    sys.exit("no cell in build/layout: run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(core, True)
view.active_cellview().cell = top
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
view.save_image(output, 1600, int(1600 * box.height() / box.width()) + 40)
print(f"wrote {output}")
