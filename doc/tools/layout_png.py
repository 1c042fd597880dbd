# ==============================================================================
#  layout_png.py   Makes the layout figure doc/layout.png
# ==============================================================================
# usage: $PYTHON_EXE doc/tools/layout_png.py build/gds/lcvco.gds doc/layout.png

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

view.save_image(png, 900, 900)
