"""Generates doc/core_layout.png and doc/output_stack_layout.png from build/layout/CELL.gds with the
kit's layer colours, one picture for each cell named on the command line."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def picture(cell, size=800):
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    layers = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)
    print(f"{png} written from {gds}")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["core", "output_stack"]:
        picture(name)
