# Writes doc/core.png: the power stage, the gate drivers and the ZCD side by side.
import os
import pya

layout = pya.Layout()
top = layout.create_cell("core")
x = 0.0
for name in ("power", "drivers", "zcd"):
    source = pya.Layout()
    source.read("build/layout/%s.gds" % name)
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout_from(layout) if hasattr(view, "load_layout_from") else view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/core.png", 1400, 1000)
