"""Two rows of drawn cells that share a rail, placed as a block places them, for the
kit's DRC to see the corners where cells of the two rows meet."""

import itertools
from pathlib import Path

import gdstk
import yaml

from bbs.template import GDS_PRECISION, GDS_TIMESTAMP, GDS_UNIT, NM_PER_UM

EMPTY = "empty"
RAILS = ("VDD", "VSS")
ORDERS = ("rising", "falling")


class ArrangementError(ValueError):
    pass


def read_case(path):
    """The cells on the diagonal, the cells beside it, and the rails and orders."""
    path = Path(path)
    try:
        case = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise ArrangementError(f"cannot read the arrangement case {path}: {error}") from None
    if not isinstance(case, dict):
        raise ArrangementError(f"{path}: the arrangement case is not a mapping")
    for key in ("tap", "diagonal", "beside", "rails", "orders"):
        if key not in case:
            raise ArrangementError(f"{path}: the arrangement case has no {key}")
    if not isinstance(case["tap"], str):
        raise ArrangementError(f"{path}: tap is not one cell's name")
    for key in ("diagonal", "beside", "rails", "orders"):
        if not isinstance(case[key], list) or not case[key] or not all(isinstance(v, str) for v in case[key]):
            raise ArrangementError(f"{path}: {key} is not a list of names")
    for key, known in (("rails", RAILS), ("orders", ORDERS)):
        unknown = sorted(set(case[key]) - set(known))
        if unknown:
            raise ArrangementError(f"{path}: unknown {key} {', '.join(unknown)}")
    return case


def boundary(cell, template):
    """Width of a drawn cell in nm, from its prBoundary, which must be one whole row high."""
    layer, datatype = template.layers["prBoundary"]
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
    if len(boxes) != 1:
        raise ArrangementError(f"{cell.name}: {len(boxes)} boundaries on prBoundary, not one")
    (x0, y0), (x1, y1) = boxes[0]
    x0, y0, x1, y1 = (round(v * NM_PER_UM) for v in (x0, y0, x1, y1))
    if (x0, y0, y1) != (0, 0, template.height):
        raise ArrangementError(f"{cell.name}: the boundary {x0, y0, x1, y1} nm is not a row "
                               f"{template.height} nm high from the origin")
    return x1


def cells_of(names, folder, template):
    """Each named cell read from folder/NAME.gds, with its width."""
    found = {}
    for name in names:
        if name == EMPTY:
            found[name] = (None, template.site_width)
            continue
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise ArrangementError(f"no drawn cell {path}")
        library = gdstk.read_gds(str(path))
        cell = next((c for c in library.cells if c.name == name), None)
        if cell is None:
            raise ArrangementError(f"{path} holds no cell {name}")
        found[name] = (cell, boundary(cell, template))
    return found


def groups(case):
    """The four places around each corner, lower row first, left to right: the diagonal
    holds every pair of its cells, and the two other places every pair of the cells
    beside it. A row with two empty sites side by side is left out, as a block fills
    every gap wider than one site with taps."""
    for low, high in itertools.product(case["diagonal"], repeat=2):
        for first, second in itertools.product(case["beside"], repeat=2):
            if (low, first) == (EMPTY, EMPTY) or (second, high) == (EMPTY, EMPTY):
                continue
            # rising: the lower row's left cell meets the upper row's right cell
            yield "rising", (low, first), (second, high)
            # falling: the upper row's left cell meets the lower row's right cell
            yield "falling", (first, low), (high, second)


def arrange(case, folder, template, rail, order):
    """The top cell of every group of one rail and one order, each group two rows of
    tap, two places and tap, stacked apart by one row height."""
    names = set(case["diagonal"]) | set(case["beside"]) | {case["tap"]}
    cells = cells_of(sorted(names), folder, template)
    top = gdstk.Cell(f"bbs_corner_{rail.lower()}_{order}")
    height = template.height
    metal = template.layers["Metal1"]
    tap = case["tap"]
    base = 0
    used = set()
    for kind, lower, upper in groups(case):
        if kind != order:
            continue
        for row, places in enumerate((lower, upper)):
            # At the VDD rail the upper row is flipped, and at the VSS rail the lower.
            flipped = (row == 1) == (rail == "VDD")
            origin_y = base + (row + 1) * height if flipped else base + row * height
            sequence = [tap, places[0], places[1], tap]
            widths = [cells[name][1] for name in sequence]
            x = -widths[0] - widths[1]
            start = x
            for name, width in zip(sequence, widths):
                cell = cells[name][0]
                if cell is not None:
                    used.add(name)
                    top.add(gdstk.Reference(cell, (x / NM_PER_UM, origin_y / NM_PER_UM),
                                            x_reflection=flipped))
                x += width

            # Rails across the row, as a block's followpins cross its empty sites.
            for y in (base + row * height, base + (row + 1) * height):
                top.add(gdstk.rectangle(((start / NM_PER_UM), (y - template.rail_half) / NM_PER_UM),
                                        ((x / NM_PER_UM), (y + template.rail_half) / NM_PER_UM),
                                        layer=metal[0], datatype=metal[1]))
        base += 3 * height
    return top, [cells[name][0] for name in sorted(used)]


def write(case_path, folder, template, out):
    """One GDS for each rail and order, under out/gds. Returns the top cells' names."""
    case = read_case(case_path)
    out = Path(out) / "gds"
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for rail in case["rails"]:
        for order in case["orders"]:
            top, used = arrange(case, folder, template, rail, order)
            library = gdstk.Library(unit=GDS_UNIT, precision=GDS_PRECISION)
            for cell in used:
                library.add(cell)
            library.add(top)
            library.write_gds(str(out / f"{top.name}.gds"), timestamp=GDS_TIMESTAMP)
            written.append(top.name)
    return written
