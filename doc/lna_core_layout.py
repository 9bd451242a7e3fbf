# Writes doc/lna_core_layout.png from the GDS of lna_core (make doc/lna_core_layout.png).
# Run by klayout -zz -r with -rd gds=... -rd png=...

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.box()
view.save_image(png, 720, int(720 * box.height() / box.width()))
