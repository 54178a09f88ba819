#!/usr/bin/env python3
# ==============================================================================
# render_layout.py    PNG picture of a GDS with the kit's layer colours
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, width):
    import klayout.lay as lay

    for path in (Path(gds), PROPERTIES):
        if not path.is_file():
            raise FileNotFoundError(f"missing {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="render a GDS to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=420, help="pixels")
    arguments = parser.parse_args(argv)
    try:
        width, height = render(arguments.gds, arguments.png, arguments.width)
    except (FileNotFoundError, RuntimeError) as error:
        print(f"render: {error}")
        return 1
    print(f"render: wrote {arguments.png}, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
