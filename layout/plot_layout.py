"""Generates docs/lofter_front_layout.png, the picture of the drawn front end, from the GDS that
layout/lofter_front.tcl writes (run through `make layout-png`, with KLayout's Python module and the kit's
layer colours). Usage: plot_layout.py GDS PNG"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=1200):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds} (run make layout)")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width()) + 1
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    if not os.path.isfile(png):
        sys.exit(f"plot_layout: {png} was not written")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
