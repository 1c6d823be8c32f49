"""Render the drawn delay line to a PNG with the PDK's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 900, 660


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), True)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
