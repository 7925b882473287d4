"""Generates doc/follower_core_layout.png from build/gds/follower_core.gds."""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/follower_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/follower_core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20), (69, 5), (70, 5)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")

# cuts, implants and markers hidden, so that the straps and plates can be read
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 420)
