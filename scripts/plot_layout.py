#!/usr/bin/env python3
"""Draw a PNG picture of a block's GDS with the kit's layer colours."""

import argparse
import os
from pathlib import Path

from klayout import lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"no layer properties at {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, round(arguments.width * box.height() / box.width()))
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
