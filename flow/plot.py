#!/usr/bin/env python3
"""Generates the picture of the routed calibration logic (doc/logic_routed.png) from the flow's GDS."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 560


def main(source, picture):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp"))
    view.max_hier()
    view.zoom_fit()

    # white page without grid, text or cell boxes
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.save_image_with_options(picture, SIZE, SIZE, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
