# ============================================================================
# layout_png.py  small PNG of a drawn block for the documents
# ============================================================================
# KLayout has no Tcl interface, so this script is Python. Run as
#   klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
# with the kit's layer properties for the colours.

import os

import pya

PIXELS = 720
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

# The longer side of the cell gets the full width or height.
box = view.active_cellview().layout().top_cell().dbbox()
scale = PIXELS / max(box.width(), box.height())
view.save_image(png, max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))
