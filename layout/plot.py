"""Picture of a GDS in the kit's layer colours.

    python layout/plot.py build/gds/integ1.gds doc/integ1_layout.png
"""

import os
import sys

import klayout.lay as lay

COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(COLOURS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(png, width, round(width * box.height() / box.width()))
    print(f"generated {png} from {gds}")


if __name__ == "__main__":
    plot(*sys.argv[1:3])
