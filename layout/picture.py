#!/usr/bin/env python3
"""Layout picture from a GDS"""

import argparse
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    arguments = parser.parse_args()
    if not os.path.exists(arguments.gds):
        print("picture: no layout %s; run make layout first" % arguments.gds)
        return 1

    # draw every layer of the kit's colour table, no cell frame
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    print("picture: wrote %s" % arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
