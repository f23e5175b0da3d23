# Layout picture of the routed timbre_ctrl
# Run with KLayout in batch mode from the project's root:
#   klayout -zz -rd gds=build/flow/results/asap7/timbre_ctrl/base/6_final.gds \
#     -rd png=doc/plots/flow_layout.png -r flow/layout_png.py
# Draws the routing layers M1 to M5 of the final GDS, lowest first.

import os
import sys

import klayout.lay as lay

GDS = globals().get("gds")
PNG = globals().get("png")
SIZE = 400

# ASAP7 GDS layer numbers and colours
LAYERS = (("M1", 19, 0x5a5a5a), ("M2", 20, 0x3c78d8), ("M3", 30, 0x6aa84f),
          ("M4", 40, 0xe69138), ("M5", 50, 0xcc0000))

if not GDS or not PNG:
    sys.exit("layout_png: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(GDS):
    sys.exit(f"layout_png: {GDS} is missing")

# Load the layout and show every level
view = lay.LayoutView()
view.load_layout(GDS, 0)
view.max_hier_levels = 20
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.clear_layers()

# Show the routing layers
for name, number, colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/0@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

# Write the picture
view.save_image(PNG, SIZE, SIZE)
print(f"layout_png: wrote {PNG}")
