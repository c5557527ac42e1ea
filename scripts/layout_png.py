# ============================================================================
# layout_png.py  small PNG of a drawn block for the documents
# ============================================================================
# KLayout has no Tcl interface, so this one script is Python. Run as
#   klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
# with the kit's layer properties for the colours.

import os

import pya

PIXELS = 640
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.isfile(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, PIXELS, PIXELS)
