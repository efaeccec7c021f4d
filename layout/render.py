# Generates doc/layout_CELL.png for each drawn block from the built GDS.
# Run with: klayout -zz -r layout/render.py
import os

import pya

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
CELLS = {"bias_core": (1200, 700), "mirror_bank": (300, 900), "pixel_strip": (360, 1800),
         "sample_hold": (300, 380), "ota_follower": (300, 740), "level_shifter": (380, 300),
         "column_stack": (120, 1800)}

for cell, (width, height) in CELLS.items():
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds")
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/layout_{cell}.png", width, height)
