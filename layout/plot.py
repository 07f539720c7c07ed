# Layout plots for the documents
import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = 640


def plot(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, min(1400, int(WIDTH * box.height() / max(box.width(), 1e-9)) + 40))
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(png, WIDTH, height)
    print(f"plot: wrote {png}")


# Plot every GDS named on the command line into doc/
for gds in sys.argv[1:] if len(sys.argv) > 1 else os.environ.get("GDS_FILES", "").split():
    name = os.path.splitext(os.path.basename(gds))[0]
    plot(gds, os.path.join("doc", f"layout_{name}.png"))
