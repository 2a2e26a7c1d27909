# =============================================================================
# render_png.py -- picture of the drawn core for the documents
# =============================================================================
#
# Writes doc/pleolum_core_layout.png, a generated file, from the GDS of
# `make layout`. Run from the project's root:
#
#     klayout -zz -r layout/render_png.py

import os

import pya

GDS = "build/layout/pleolum_core.gds"
PNG = "doc/pleolum_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900
HEIGHT = 1100

if not os.path.exists(GDS):
    raise SystemExit(f"{GDS} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
