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
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(PNG, 900, int(900 * box.height() / box.width()))
print("int1_png.py made %s from %s" % (PNG, GDS))
