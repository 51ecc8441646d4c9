"""Render a GDS to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
