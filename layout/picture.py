"""Picture of the drawn buffer core from build/layout/buffer.gds, with the kit's KLayout layer colours.

Run with KLayout's Python ($PYTHON_EXE): python layout/picture.py GDS PNG [white|black] [width_px]
Writes a PNG of the whole cell, all levels flattened for display, on a white or a black background.
"""

import os
import sys

import klayout.lay as lay


def picture(gds, png, background="white", width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff" if background == "white" else "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: picture.py GDS PNG [white|black] [width_px]")
    picture(sys.argv[1], sys.argv[2],
            sys.argv[3] if len(sys.argv) > 3 else "white",
            int(sys.argv[4]) if len(sys.argv) > 4 else 900)
