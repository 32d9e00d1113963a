import os

import pya

name = globals().get("cell", "fc_latch")
source = f"build/gds/{name}.gds"
target = f"doc/layout_{name}.png"
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Drawn layers only, since the kit's marker layers would hide the wiring.
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (31, 0), (14, 0), (8, 25)}
# Upper metals and the MIM, for the capacitor arrays. The Metal5 plane stays hidden, since
# it would cover the units.
shown |= {(29, 0), (30, 0), (49, 0), (50, 0), (36, 0), (129, 0), (125, 0), (126, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = view.active_cellview().cell.dbbox()
width = 1000
view.save_image(target, width, int(width * box.height() / box.width()) + 20)
print(f"{name}: picture written to {target}")
