"""Generate doc/comparator_layout.png from build/gds/comparator.gds."""

import os
import sys

import pya

LAYOUT = os.environ.get("LAYOUT", "build/gds/comparator.gds")
OUTPUT = os.environ.get("OUTPUT", "doc/comparator_layout.png")
PROPERTIES = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

# Layers drawn, so the picture shows devices and wiring but no marker layers
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (14, 0), (50, 0), (36, 0), (67, 0), (126, 0), (134, 0), (10, 2), (10, 25)}

if not os.path.exists(LAYOUT):
    sys.exit(f"png: {LAYOUT} is missing, run make first")

view = pya.LayoutView()
view.load_layout(LAYOUT)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.zoom_fit()

# The picture takes the layout's proportions, within 300 to 900 pixels a side
box = view.active_cellview().layout().top_cell().dbbox()
width = 800 if box.width() >= box.height() else 560
height = min(900, max(300, round(width * box.height() / box.width()) + 40))
view.save_image(OUTPUT, width, height)
print(f"wrote {OUTPUT}")
