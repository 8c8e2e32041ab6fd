# The drawn core cell from build/layout/core.gds in the kit's layer colours, written to
# doc/core.png by make layout-plot.
import os
import pya

CAPTION = "Bugsip core, drawn layout (make layout-plot): power stage, gate drivers, ZCD"

layout = pya.Layout()
layout.read("build/layout/core.gds")
top = layout.cell("core")

# port labels off, caption on a layer of its own
for index in layout.layer_indexes():
    if layout.get_info(index).datatype == 25:
        layout.clear_layer(index)
caption = layout.layer(255, 0)
top.shapes(caption).insert(pya.DText(CAPTION, top.dbbox().left, top.dbbox().top + 20))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0")
view.set_config("text-color", "#000000")
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
properties = pya.LayerPropertiesNode()
properties.source = "255/0"
properties.name = "caption"
view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image("doc/core.png", 1200, 1200)
