# ==============================================================================
# layout_png.py : picture of a GDS cell for the docs
# ==============================================================================

import os
import sys

import klayout.lay as lay

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py CELL.gds OUT.png")
gds, png = sys.argv[1:]
properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ------------------------------------------------------------------------------
# View
# ------------------------------------------------------------------------------
# Markers and implants hide the devices, so only the layers from diffusion to
# third metal are shown.

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (125, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.zoom_fit()
view.save_image(png, 1200, 520)
