# ==============================================================================
# layout.py   Picture of the top layout from its GDS
# ==============================================================================
# Run as: $PYTHON_EXE doc/plots/layout.py build/layout/odiode.gds doc/layout.png

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout.py GDS PNG")
gds, picture = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"error: no layout {gds}; run make layout first")

properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(picture, 1200, 700)
