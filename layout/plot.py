import os

import pya

GDS = os.environ.get("CORE_GDS", "build/layout/core.gds")
PNG = os.environ.get("CORE_PNG", "doc/pair_core.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 900, 1000)
print(f"wrote {PNG}")
