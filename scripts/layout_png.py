"""Picture of a GDS for the docs: klayout -zz -r scripts/layout_png.py -rd gds=FILE -rd png=FILE."""

import os

import pya

# gds and png come from klayout's -rd options
view = pya.LayoutView()
view.load_layout(gds, 0)
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 820)
