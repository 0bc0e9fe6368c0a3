import os

import pya

gds = os.environ.get("GDS", "build/layout/wacmul_core.gds")
png = os.environ.get("PNG", "doc/wacmul_core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 900)
