import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "mdac_core.gds"), True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "layout.png"), 1200, 900)
