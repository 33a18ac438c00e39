# ----------------------------------------------------------------------------
# caps_png.py  makes doc/caps_layout.png from the three capacitor GDS
# ----------------------------------------------------------------------------
# Run with the Python that carries the klayout module ($PYTHON_EXE), after
# make layout.
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS   = ["caps_int1", "caps_int2", "cap_test"]
SPACING = 20.0
LABEL   = (63, 0)

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
out  = os.path.join(root, "doc", "caps_layout.png")
lyp  = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ---------------------------------------------------------------- layout
layout = db.Layout()
layout.dbu = 0.005
for name in CELLS:
    layout.read(os.path.join(root, "build", "layout", name + ".gds"))
top   = layout.create_cell("caps_layout")
label = layout.layer(*LABEL)

# cells side by side, bottoms aligned, each named below
x = 0.0
for name in CELLS:
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"caps_png: {name} missing from build/layout")
    box = cell.dbbox()
    shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), shift))
    text = db.DText(name, x + box.width() / 2, -12.0)
    text.size = 6.0
    text.halign = db.HAlign.HAlignCenter
    top.shapes(label).insert(text)
    x += box.width() + SPACING

# ---------------------------------------------------------------- image
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "6")
view.set_config("grid-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("caps_layout")
view.load_layer_props(lyp)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(out, 1200, 480)
print(f"caps_png: wrote {out} ({os.path.getsize(out)} bytes)")
