# =============================================================================
# plot_core.py  PNG of the drawn core, run by klayout -zz
# =============================================================================
# Run as: klayout -zz -r layout/plot_core.py -rd gds=GDS -rd png=PNG

import os

import pya

WIDTH, HEIGHT = 1200, 950
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Drawing layers only: implants, pins and labels would hide the devices.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
