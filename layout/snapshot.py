# Layout snapshots for the datasheet
import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
FOLDER = OUT if "OUT" in globals() else "doc/images"

for name in CELLS.split(","):
    # Render every layer of the flattened cell with the kit's colours
    view = pya.LayoutView()
    view.load_layout(os.path.join("build", "layout", f"{name}.gds"), True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    path = os.path.join(FOLDER, f"layout_{name}.png")
    view.save_image(path, 640, 640)
    print(f"wrote {path}")
