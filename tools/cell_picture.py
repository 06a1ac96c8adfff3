#!/usr/bin/env python3
import argparse
import math
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbs import kit, template  # noqa: E402

LAYER_PROPERTIES = ("libs.tech", "klayout", "tech", "sg13g2.lyp")

# A 3.36 um cell comes out about 250 pixels per micron, so a 0.16 um contact is about
# 40 pixels wide.
HEIGHT = 1000
LINE_WIDTH = 2
MARGIN = 0.15
PIN_TEXT_SIZE = 0.2
TEXT_COLOR = "#000000"
BACKGROUND = 0xffffff

GRID_LAYER = (1000, 0)
GRID_COLOR = 0xc8c8c8
LEGEND_TEXT_LAYER = (1000, 1)
# The view draws a text in TEXT_COLOR but marks its origin with a dot in the colour of
# its layer, so the legend's text layer takes the background colour.
LEGEND_TEXT_LAYER_COLOR = BACKGROUND

LEGEND_GAP = 0.3
LEGEND_ROW = 0.4
LEGEND_SWATCH = (0.4, 0.26)
LEGEND_TEXT_SIZE = 0.16
# The layout gives a text's box as a point, so we frame the legend on an upper bound
# of the advance of a character of KLayout's font 2, in text heights.
TEXT_WIDTH = 0.9


class PictureError(Exception):
    pass


def layer_properties():
    try:
        return kit.path("ihp-sg13g2", *LAYER_PROPERTIES)
    except kit.KitError as error:
        raise PictureError(str(error)) from None


def load(view, gds, cell_name):
    if not gds.is_file():
        raise PictureError(f"no GDS file {gds}")
    try:
        view.load_layout(str(gds), False)
    except RuntimeError as error:
        reason = " ".join(str(error).split()).split(" in LayoutViewBase")[0]
        raise PictureError(f"cannot read {gds}: {reason}") from None

    layout = view.cellview(0).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise PictureError(f"no cell {cell_name} in {gds}")
    view.select_cell(cell.cell_index(), 0)
    return layout, cell


def frame_box(cell):
    box = cell.dbbox()
    if box.empty():
        raise PictureError(f"cell {cell.name} is empty")
    return box.enlarged(MARGIN, MARGIN)


def has_area(cell, index):
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if not shapes.shape().is_text():
            return True
        shapes.next()
    return False


def show_used_layers(view, layout, cell):
    """Show the kit's layers that the cell uses, and only those; return the legend entries."""
    used = {index for index in layout.layer_indexes() if not cell.bbox(index).empty()}
    entries = {}
    nodes = view.begin_layers()
    while not nodes.at_end():
        node = nodes.current()
        index = node.layer_index()
        node.visible = index in used
        if index in used:
            name = node.name or str(layout.get_info(index))
            entries.setdefault(index, name.removesuffix(".drawing"))
        nodes.next()

    missing = used - entries.keys()
    if missing:
        names = ", ".join(str(layout.get_info(index)) for index in sorted(missing))
        raise PictureError(f"layers without properties in the kit: {names}")
    return [(index, name) for index, name in entries.items() if has_area(cell, index)]


def add_view_layer(view, source, color, name):
    properties = lay.LayerProperties()
    properties.source = f"{source[0]}/{source[1]}@1"
    properties.frame_color = color
    properties.fill_color = color
    properties.width = 1
    properties.name = name
    view.insert_layer(view.begin_layers(), properties)


def add_track_grid(layout, cell, frame):
    plan = template.load()
    pitch_x, offset_x, pitch_y = plan.micron(plan.site_width, plan.track_x(0), plan.track_pitch)
    shapes = cell.shapes(layout.layer(*GRID_LAYER))

    for k in range(math.ceil((frame.left - offset_x) / pitch_x),
                   math.floor((frame.right - offset_x) / pitch_x) + 1):
        x = offset_x + k * pitch_x
        shapes.insert(db.DEdge(x, frame.bottom, x, frame.top))

    for j in range(math.ceil(frame.bottom / pitch_y), math.floor(frame.top / pitch_y) + 1):
        y = j * pitch_y
        shapes.insert(db.DEdge(frame.left, y, frame.right, y))


def add_legend(layout, cell, entries, frame):
    """Draw one swatch and name per layer beside the frame, on the layers themselves."""
    swatch_width, swatch_height = LEGEND_SWATCH
    left = frame.right + LEGEND_GAP
    text_left = left + swatch_width + LEGEND_TEXT_SIZE
    texts = cell.shapes(layout.layer(*LEGEND_TEXT_LAYER))
    grid = layout.layer(*GRID_LAYER)
    rows = entries + [(grid, "pin tracks")]

    for row, (index, name) in enumerate(rows):
        middle = frame.top - MARGIN - (row + 0.5) * LEGEND_ROW
        bottom = middle - swatch_height / 2
        swatch = db.DBox(left, bottom, left + swatch_width, bottom + swatch_height)
        if index == grid:
            shapes = cell.shapes(grid)
            for x in (swatch.left, swatch.center().x, swatch.right):
                shapes.insert(db.DEdge(x, swatch.bottom, x, swatch.top))
            for y in (swatch.bottom, swatch.top):
                shapes.insert(db.DEdge(swatch.left, y, swatch.right, y))
        else:
            cell.shapes(index).insert(swatch)

        text = db.DText(name, db.DTrans(text_left, middle))
        text.size = LEGEND_TEXT_SIZE
        text.halign = db.DText.HAlignLeft
        text.valign = db.DText.VAlignCenter
        texts.insert(text)

    longest = max(len(name) for _, name in rows)
    right = text_left + longest * LEGEND_TEXT_SIZE * TEXT_WIDTH + MARGIN
    bottom = frame.top - 2 * MARGIN - len(rows) * LEGEND_ROW
    return db.DBox(frame.right, bottom, right, frame.top)


def render(gds, cell_name):
    view = lay.LayoutView()
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(PIN_TEXT_SIZE))
    view.set_config("text-font", "2")
    view.set_config("text-color", TEXT_COLOR)

    layout, cell = load(view, gds, cell_name)
    frame = frame_box(cell)
    view.load_layer_props(str(layer_properties()), False)
    entries = show_used_layers(view, layout, cell)

    add_track_grid(layout, cell, frame)
    picture = frame + add_legend(layout, cell, entries, frame)
    add_view_layer(view, GRID_LAYER, GRID_COLOR, "pin tracks")
    add_view_layer(view, LEGEND_TEXT_LAYER, LEGEND_TEXT_LAYER_COLOR, "legend")

    view.max_hier()
    view.zoom_box(picture)
    width = round(HEIGHT * picture.width() / picture.height())
    pixels = view.get_pixels_with_options(width, HEIGHT, LINE_WIDTH, 1, 0.0, picture)
    return pixels.to_png_data()


def with_text(png_data, keyword, text):
    """Insert a tEXt chunk after IHDR."""
    signature, length = png_data[:8], struct.unpack(">I", png_data[8:12])[0]
    header_end = 8 + 12 + length
    body = b"tEXt" + keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    return signature + png_data[8:header_end] + chunk + png_data[header_end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)

    try:
        png_data = render(args.gds, args.cell)
    except PictureError as error:
        print(f"cell_picture: {error}", file=sys.stderr)
        return 1

    note = f"Generated by tools/cell_picture.py from {args.gds.as_posix()}"
    try:
        args.png.write_bytes(with_text(png_data, "Comment", note))
    except OSError as error:
        print(f"cell_picture: cannot write {args.png}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
