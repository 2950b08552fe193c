#!/usr/bin/env python3
"""Draws one cell of a GDS file to a PNG, with a fixed colour for each layer and its texts shown.

    $PYTHON_EXE doc/layout/picture.py build/gds/rosc_floorplan.gds rosc_floorplan doc/rosc_floorplan.png
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (name, colour, dither pattern); pattern 0 is solid, 1 hollow, the rest hatched
PALETTE = {
    (64, 18): ("dnwell", 0xC8B4E6, 9),
    (64, 20): ("nwell", 0xE6D28C, 9),
    (65, 20): ("diff", 0x2CA02C, 5),
    (65, 44): ("tap", 0x7FBF3F, 5),
    (66, 20): ("poly", 0xD62728, 5),
    (66, 44): ("licon1", 0x404040, 0),
    (67, 20): ("li1", 0x9467BD, 7),
    (67, 44): ("mcon", 0x303030, 0),
    (68, 20): ("met1", 0x1F77B4, 6),
    (68, 44): ("via", 0x202020, 0),
    (69, 20): ("met2", 0xFF7F0E, 8),
    (69, 44): ("via2", 0x202020, 0),
    (70, 20): ("met3", 0x17BECF, 6),
    (70, 44): ("via3", 0x202020, 0),
    (71, 20): ("met4", 0xE377C2, 8),
    (72, 20): ("met5", 0x8C564B, 7),
    (89, 44): ("capm", 0xBCBD22, 5),
    (93, 44): ("nsdm", 0xB0B0B0, 1),
    (94, 20): ("psdm", 0x909090, 1),
    (83, 44): ("text", 0x606060, 1),
    (235, 4): ("prBoundary", 0x000000, 1),
    (236, 0): ("outline", 0x000000, 1),
}
# Pins take their metal's colour; labels are texts of their metal.
PIN, LABEL = 16, 5
OTHER = 0xA0A0A0
WIDTH = 800


class PictureError(Exception):
    pass


def main(argv):
    parser = argparse.ArgumentParser(description="Draw a cell of a GDS file to a PNG")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help="pixels across (default %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.gds, arguments.cell, arguments.png, arguments.width)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {arguments.png}")
    return 0


def read(gds, name):
    if not os.path.isfile(gds):
        raise PictureError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise PictureError(f"{gds} is not a readable GDS file: {error}")
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise PictureError(f"{gds} holds no cell named {name}; its top cells are {tops}")
    if cell.bbox().empty():
        raise PictureError(f"the cell {name} of {gds} is empty")
    return layout, cell


def style(view, layout):
    view.clear_layers()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if info.datatype in (PIN, LABEL):
            base = PALETTE.get((info.layer, 20))
            name, colour, pattern = (f"{base[0]}.{'pin' if info.datatype == PIN else 'label'}", base[1], 1) if base else (str(key), OTHER, 1)
        else:
            name, colour, pattern = PALETTE.get(key, (f"{info.layer}/{info.datatype}", OTHER, 1))
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 2 if key in ((236, 0), (235, 4)) else 1
        view.insert_layer(view.end_layers(), node)


def draw(gds, name, png, width):
    if width < 16:
        raise PictureError(f"a picture {width} px wide is too small")
    layout, cell = read(gds, name)
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("text-color", "#000000"), ("default-text-size", "1.0"), ("no-stipple", "false")):
        view.set_config(key, value)
    index = view.show_layout(layout, False)
    view.active_cellview().cell = cell
    style(view, layout)
    view.max_hier()
    box = cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    folder = os.path.dirname(os.path.abspath(png))
    os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    if not os.path.isfile(png):
        raise PictureError(f"KLayout wrote no picture to {png}")
    view.erase_cellview(index)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
