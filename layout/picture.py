"""Small PNG picture of a drawn block, with the kit's layer colours.

Run under klayout: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
"""

import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds") or os.environ["GDS"]
png = globals().get("png") or os.environ["PNG"]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# drawn layers only, so the picture shows devices and wiring and not the markers
hidden = {(81, 4), (81, 23), (235, 4), (236, 0), (83, 44)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

box = view.active_cellview().cell.bbox()
width = 900
height = max(200, int(width * box.height() / max(box.width(), 1)))
view.save_image(png, width, height)
