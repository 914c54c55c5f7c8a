# ==============================================================================
# int1_png.py   Picture of the first-integrator layout for the documents
# ==============================================================================

import os

import pya

GDS = globals().get("gds", "build/gds/int1.gds")
PNG = globals().get("png", "doc/int1_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 760)
print("int1_png.py made %s from %s" % (PNG, GDS))
