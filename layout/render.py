"""Render a GDS to a small PNG with the kit's KLayout layer colours (run with $PYTHON_EXE)."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=700, help="width and height of the image")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        sys.exit(f"no image written to {args.png}")


if __name__ == "__main__":
    main()
