# ---------------------------------------------------------------------------
# layout_png.py  small PNG of each drawn cell
# ---------------------------------------------------------------------------
# Run by 'make plots' with the PDK's Python, which has the klayout module.

import os
import sys

import klayout.lay as lay

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in sys.argv[1:]:
    view = lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(f"doc/plots/{cell}_layout.png", 640, 640)
    print(f"doc/plots/{cell}_layout.png")
