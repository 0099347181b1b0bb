# ----------------------------------------------------------------------------
# plot.py             PNG of the drawn ring for the documents
# ----------------------------------------------------------------------------
# Run by KLayout: klayout -zz -rd gds=... -rd png=... -r layout/plot.py

import os

import pya

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# the ring is about four times wider than tall
view.save_image(png, 1600, 420)
