#!/usr/bin/env python3
# ======================================================================
# layout_plot.py  Renders a GDS layout to a PNG picture
# ======================================================================
"""Usage: layout_plot.py LAYOUT.gds OUT.png [--cell NAME] [--width PIXELS] [--layers FILE.lyp]

The picture keeps the cell's aspect ratio and is WIDTH pixels wide. Without --cell the top
cell is drawn; --layers takes a KLayout layer properties file for the colours.
"""

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------
def picture_size(box, width):
    """Pixel size of a cell's bounding box drawn WIDTH pixels wide."""
    if box.empty() or box.width() <= 0:
        raise ValueError("the cell has no shapes")
    height = max(1, round(width * box.height() / box.width()))
    return width, height


def render(gds, png, cell=None, width=800, layers=None):
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such layout")
    layout = db.Layout()
    layout.read(str(gds))
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{gds}: {len(tops)} top cells, name one with --cell")
        target = tops[0]
    else:
        target = layout.cell(cell)
        if target is None:
            raise ValueError(f"{gds}: no cell {cell}")
    size = picture_size(target.dbbox(), width)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.cellview(index).cell = view.cellview(index).layout().cell(target.name)
    if layers:
        view.load_layer_props(str(layers))
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *size)
    return size


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS layout to PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--layers")
    args = parser.parse_args(argv)
    try:
        width, height = render(args.gds, args.png, args.cell, args.width, args.layers)
    except (OSError, RuntimeError, ValueError) as problem:
        sys.exit(f"layout_plot: {problem}")
    print(f"{args.png}: {width} x {height}")


if __name__ == "__main__":
    main()
