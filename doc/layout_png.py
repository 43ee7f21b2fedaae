# ------------------------------------------------------------------------------
# layout_png.py   PNG views of the drawn blocks
# ------------------------------------------------------------------------------
# Run by make layout-plots as klayout -zz -r doc/layout_png.py -rd cells=...
# It reads the GDS that signoff extract writes and the kit's layer colours.

import os

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for cell in cells.split(","):
    source = f"build/extracted/{cell}.gds"
    if not os.path.isfile(source):
        raise RuntimeError(f"{source} is missing: run signoff extract first")

    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(kit)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = 900
    height = max(120, min(900, int(width * box.height() / max(box.width(), 1e-3))))
    view.save_image(f"doc/layout_{cell}.png", width, height)
