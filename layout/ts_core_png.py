# ----------------------------------------------------------------------------
# ts_core_png.py : picture of the drawn core for the docs
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, which carries KLayout's Python module.

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ts_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ts_core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 560)
