# Run as: klayout -zz -r layout/png.py -rd gds=build/gds/bandgap.gds -rd png=doc/bandgap_layout.png
import os

import pya

WIDTH = 1200  # pixels
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}  # devices, metals, MIM, rppd

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# The kit fills its substrate layer white over the whole cell, so only placement and wiring are shown.
for properties in view.each_layer():
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN

view.max_hier()
box = view.cellview(index).cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
