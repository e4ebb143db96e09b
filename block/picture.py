"""A PNG of the routed tarc_add8: python3 block/picture.py GDS PNG [PIXELS]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, pixels=800):
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, pixels, pixels, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 800)
