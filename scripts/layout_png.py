#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# LAYERS
# Drawn bottom to top, as name, layer/datatype, colour and KLayout dither
# pattern. Wells get a sparse hatch so that the devices inside them stay
# readable.
LAYERS = [
    ("dnwell", "64/18", 0x9fd39f, 11),
    ("nwell", "64/20", 0x4fa36a, 7),
    ("diff", "65/20", 0x2fb82f, 0),
    ("tap", "65/44", 0xb8a400, 0),
    ("poly", "66/20", 0xd62020, 6),
    ("li1", "67/20", 0xc89a5a, 9),
    ("met1", "68/20", 0x3060e0, 9),
    ("met2", "69/20", 0xc040c0, 5),
    ("met3", "70/20", 0x20a8b8, 9),
    ("capm", "89/44", 0x707a88, 0),
    ("met4", "71/20", 0x6a3ad0, 5),
    ("met5", "72/20", 0xa89a20, 9),
]

WIDTH = 1600
MAX_HEIGHT = 3200
MARGIN = 0.02
MAX_KB = 300


def top_cell(layout, path):
    tops = list(layout.top_cells())
    if not tops:
        sys.exit(f"layout_png: {path} has no top cell")
    if len(tops) > 1:
        sys.exit(f"layout_png: {path} has {len(tops)} top cells: {', '.join(cell.name for cell in tops)}")
    if tops[0].bbox().empty():
        sys.exit(f"layout_png: top cell {tops[0].name} of {path} is empty")
    return tops[0]


def main():
    parser = argparse.ArgumentParser(description="Draw a SKY130 GDS as a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=WIDTH, help="image width in pixels")
    parser.add_argument("--max-kb", type=int, default=MAX_KB, help="largest PNG accepted")
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"layout_png: no GDS at {args.gds}")

    # VIEW
    view = lay.LayoutView()
    for key, value in {
        "background-color": "#ffffff",
        "grid-visible": "false",
        "text-visible": "false",
        "inst-visible": "false",
        "markers-visible": "false",
        "bitmap-oversampling": "1",
    }.items():
        view.set_config(key, value)
    try:
        index = view.load_layout(str(args.gds), False)
    except RuntimeError as error:
        sys.exit(f"layout_png: {args.gds} can't be read: {error}")
    cell = top_cell(view.cellview(index).layout(), args.gds)
    view.cellview(index).cell_name = cell.name
    view.max_hier()

    view.clear_layers()
    for name, source, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{source}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    # FRAME
    extent = cell.dbbox()
    box = extent.enlarged(extent.width() * MARGIN, extent.height() * MARGIN)
    height = min(MAX_HEIGHT, max(1, round(args.width * box.height() / box.width())))
    width = args.width if height < MAX_HEIGHT else max(1, round(MAX_HEIGHT * box.width() / box.height()))

    args.png.parent.mkdir(parents=True, exist_ok=True)
    args.png.unlink(missing_ok=True)
    view.save_image_with_options(str(args.png), width, height, 1, 1, 0, box, False)
    if not args.png.is_file():
        sys.exit(f"layout_png: KLayout wrote no {args.png}")
    size = args.png.stat().st_size / 1024
    print(f"{args.png}: {cell.name}, {extent.width():.1f} x {extent.height():.1f} um, {width} x {height} px, {size:.0f} kB")
    if size > args.max_kb:
        args.png.unlink()
        sys.exit(f"layout_png: {args.png} is {size:.0f} kB, over {args.max_kb} kB; give a smaller --width")


if __name__ == "__main__":
    main()
