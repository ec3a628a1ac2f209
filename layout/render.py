#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

import rules

LAYER_PROPERTIES = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


class RenderError(Exception):
    pass


def check_layout(path):
    try:
        _, top = rules.read_top(path)
    except rules.RuleError as error:
        raise RenderError(str(error)) from None
    box = top.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise RenderError(f"{path}: cell {top.name} is empty")
    return box


def render(gds, png, width, layer_properties):
    box = check_layout(gds)
    if not os.path.isfile(layer_properties):
        raise RenderError(f"no layer properties file {layer_properties}")
    height = min(3 * width, max(width // 4, round(width * box.height() / box.width())))

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    folder = os.path.dirname(os.path.abspath(png))
    os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise RenderError(f"no image written to {png}")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG in the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--layers", help="layer properties file (default: the kit's sg13g2.lyp)")
    arguments = parser.parse_args(argv)

    try:
        layer_properties = arguments.layers
        if not layer_properties:
            if not os.environ.get("PDK_ROOT"):
                raise RenderError("PDK_ROOT is not set")
            layer_properties = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
        width, height = render(arguments.gds, arguments.png, arguments.width, layer_properties)
    except RenderError as error:
        print(f"render: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.png}: {width} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
