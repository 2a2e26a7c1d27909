# =============================================================================
# render_png.py -- pictures of the drawn cells for the documents
# =============================================================================
#
# Writes doc/CELL_layout.png, a generated file, for each drawn cell from the
# GDS of `make layout`. Run from the project's root:
#
#     klayout -zz -r layout/render_png.py
#
# One cell, or a GDS from another folder:
#
#     klayout -zz -rd cells=pleolum_bias -rd folder=build/work/bias_layout -r layout/render_png.py

import os

import pya

CELLS = {
    "pleolum_core": (900, 1100),
    "pleolum_bias": (1400, 800),
}
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

chosen = globals().get("cells")
folder = globals().get("folder", "build/layout")
names = chosen.split(",") if chosen else list(CELLS)

for name in names:
    gds = os.path.join(folder, f"{name}.gds")
    png = f"doc/{name}_layout.png"
    if not os.path.exists(gds):
        raise SystemExit(f"{gds} is missing, run make layout first")
    width, height = CELLS[name]
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")
