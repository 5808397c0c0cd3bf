# ==============================================================================
# render.py    PNG picture of a built layout
# ==============================================================================

# Draws the GDS with the kit's KLayout layer colours, as a picture for a
# datasheet:
#
#     python3 layout/render.py build/layout/ifamp.gds doc/ifamp_layout.png

import os
import sys

import klayout.lay as lay

WIDTH  = 1600   # pixels
HEIGHT = 800


def main(arguments):
    if len(arguments) != 2:
        print("usage: render.py FILE.gds FILE.png", file=sys.stderr)
        return 2
    layout_file, picture = arguments
    if not os.path.isfile(layout_file):
        print("render: no such file: %s" % layout_file, file=sys.stderr)
        return 2
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(colours):
        print("render: no layer properties at %s" % colours, file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.load_layout(layout_file, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)
    print("render: %s" % picture)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
