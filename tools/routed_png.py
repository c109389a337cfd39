"""Writes a PNG of the routed fll_ctrl from the stock flow's GDS."""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# asap7 GDS layers of the routing, bottom first, and the block outline
ROUTING = [("M2", 20, "#4a90d9"), ("M3", 30, "#e8a33d"), ("M4", 40, "#d0453f"), ("M5", 50, "#3fa34d")]
OUTLINE = 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"routed_png: no {args.gds}", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.top_cell()

    # the routing sits in the top cell, so the standard cells' own shapes stay out of the picture
    picture = db.Layout()
    picture.dbu = layout.dbu
    cell = picture.create_cell(top.name)
    for name, number, _ in ROUTING:
        source = layout.find_layer(number, 0)
        if source is None or top.shapes(source).is_empty():
            print(f"routed_png: {args.gds} has no {name} in its top cell", file=sys.stderr)
            return 1
        cell.shapes(picture.layer(number, 0)).insert(top.shapes(source))
    cell.shapes(picture.layer(OUTLINE, 0)).insert(top.bbox())

    view = lay.LayoutView()
    view.show_layout(picture, False)
    view.clear_layers()
    for name, number, colour in ROUTING + [("outline", OUTLINE, "#000000")]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 1 if number == OUTLINE else 0
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.pixels, args.pixels)
    print(f"routed_png: wrote {args.png} ({args.png.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
