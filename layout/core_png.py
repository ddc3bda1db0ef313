"""Generates doc/core_layout.png from build/layout/core.gds with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, size=800):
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
    main(*sys.argv[1:3])
