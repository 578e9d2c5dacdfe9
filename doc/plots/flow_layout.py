#!/usr/bin/env python3
# Routed controller for the docs: $PYTHON_EXE doc/plots/flow_layout.py build/flow/.../6_final.gds doc/plots/flow_bridl_ctrl.png
import os
import sys

import klayout.lay as lay

PIXELS = 640


def main(gds, png):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("flow_layout.py: FLOW_HOME is not set")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(flow_home, "platforms", "sky130hd", "sky130hd.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, PIXELS, PIXELS)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: flow_layout.py FINAL_GDS OUT_PNG")
    main(sys.argv[1], sys.argv[2])
