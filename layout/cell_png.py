# ----------------------------------------------------------------------------
# cell_png.py : picture of a drawn cell for the docs
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, which carries KLayout's Python module.

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    raise SystemExit("usage: cell_png.py LAYOUT.gds PICTURE.png")
gds, png = sys.argv[1:]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 560)
