# Picture of the drawn core for doc/core_layout.png, from the GDS that make layout writes.
# Run as: klayout -zz -r doc/plots/core_layout.py  (from the project's root)
import os
import pya

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# BOTH CELLS SIDE BY SIDE
layout = pya.Layout()
top = layout.create_cell("core")
x = 0.0
for name in ("bias", "opamp"):
    path = os.path.join("build", "layout", name + ".gds")
    if not os.path.exists(path):
        raise SystemExit("core_layout: no %s, run make layout first" % path)
    part = pya.Layout()
    part.read(path)
    cell = part.top_cell()
    box = cell.dbbox()
    target = layout.create_cell(name)
    target.copy_tree(cell)
    shift = pya.DTrans(x - box.left, -box.bottom)
    top.insert(pya.DCellInstArray(target.cell_index(), shift))
    x += box.width() + 10.0

# RENDER
view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("core")
if os.path.exists(LYP):
    view.load_layer_props(LYP)
else:
    view.add_missing_layers()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image("doc/core_layout.png", 1000, 520)
print("core_layout: wrote doc/core_layout.png")
