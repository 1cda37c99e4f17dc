# HAMSUB layout picture

import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = int(globals().get("width", 450))
HEIGHT = int(globals().get("height", 1000))
ROTATE = globals().get("rotate", "0") not in ("0", "")

# draw every layer of the whole hierarchy on white
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)

# turn a tall array on its side to fit a wide picture
if ROTATE:
    layout = view.active_cellview().layout()
    for top in layout.top_cells():
        top.transform(pya.Trans(pya.Trans.R90))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, WIDTH, HEIGHT)
print(f"plot_layout: wrote {png}")
