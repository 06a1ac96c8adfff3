import copy
import re

import yaml

from bbs import area, layout, rules, views
from bbs.template import NM_PER_UM, ROOT

CELLS = ROOT / "cells"
SIZING = ROOT / "sizing"


def description(name):
    path = CELLS / f"{name}.yaml"
    if not path.is_file():
        raise FileNotFoundError(f"no cell description {path.relative_to(ROOT)}")
    return yaml.safe_load(path.read_text())


def sizing_record(name):
    path = SIZING / f"{name}.yaml"
    if not path.is_file():
        raise FileNotFoundError(f"no sizing record {path.relative_to(ROOT)}")
    return yaml.safe_load(path.read_text())


def names():
    return sorted(path.stem for path in CELLS.glob("*.yaml"))


def widths(sizing):
    """Record widths in whole nm by (type, chain, position). The drawing refuses a
    width off the grid, so that layout and schematic never differ by a rounding."""
    result = {}
    for key, device in views.records(sizing, sizing["cell"]).items():
        width = area.nanometres(str(device["width"]))
        if width is None:
            raise ValueError(f"{sizing['cell']}: {device['name']} width {device['width']} um "
                             f"is not a whole number of nm")
        result[key] = width
    return result


def draw(name, template):
    cell = description(name)
    if cell.get("kind") == "tap":
        drawing = layout.Drawing(name, template, cell["sites"])
        layout.tap(drawing)
        return cell, None, drawing
    sizing = sizing_record(name)
    return cell, sizing, draw_sized(cell, sizing, template)


def draw_sized(cell, sizing, template):
    name = cell["name"]
    drawing = layout.Drawing(name, template, sizing["sites"])
    width = widths(sizing)
    if set(width) != {("nmos", 0, 0), ("pmos", 0, 0)}:
        raise ValueError(f"{name}: the inverter takes one NMOS and one PMOS, "
                         f"its record has {sorted(width)}")
    layout.inverter(drawing, width[("nmos", 0, 0)], width[("pmos", 0, 0)])
    return drawing


def variant(name, base, device_widths):
    """A library cell's description and sizing record under a new name, with some
    device widths in µm changed."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise ValueError(f"variant name {name!r} is not a cell name")
    if name in names():
        raise ValueError(f"{name}: a variant takes no library cell's name")
    cell = copy.deepcopy(description(base))
    if cell.get("kind") == "tap":
        raise ValueError(f"{name}: {base} is a tap and has no devices to size")
    sizing = copy.deepcopy(sizing_record(base))
    cell["name"] = sizing["cell"] = name
    devices = {device["name"]: device for device in sizing["devices"]}
    unknown = sorted(set(device_widths) - set(devices))
    if unknown:
        raise ValueError(f"{name}: {base} has no device {', '.join(unknown)}")
    for device, width in device_widths.items():
        if not rules.number(width):
            raise ValueError(f"{name}: width {width!r} of {device} is not a number")
        devices[device]["width"] = width
    return cell, sizing


def variants(path):
    """The base cell of a list of variants at path, and each variant as
    (description, sizing record)."""
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise ValueError(f"{path}: cannot read the list of variants: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("variants"), dict) or not data["variants"]:
        raise ValueError(f"{path}: we expect a mapping with base and variants")
    base = data.get("base")
    if not isinstance(base, str):
        raise ValueError(f"{path}: base {base!r} is not a cell name")
    found = []
    for name, device_widths in data["variants"].items():
        if not isinstance(device_widths, dict) or not device_widths:
            raise ValueError(f"{path}: {name} gives no device widths")
        found.append(variant(name, base, device_widths))
    return base, found


def write(cell, sizing, drawing, template, out, source=None):
    """Write a drawn cell's GDS and views under out. source names the files that a
    variant comes from, in place of the cell's own description and record."""
    name = cell["name"]
    for folder in ("gds", "spice", "lef", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds = out / "gds" / f"{name}.gds"
    drawing.gds(gds)
    length = template.rules["Gat.a"] / NM_PER_UM
    (out / "spice" / f"{name}.spice").write_text(
        views.schematic(cell, sizing or {"devices": []}, length, source))
    (out / "lef" / f"{name}.lef").write_text(
        views.lef(gds, cell, template, source))
    (out / "verilog" / f"{name}.v").write_text(views.verilog(cell, source))


def build(name, template, out):
    write(*draw(name, template), template, out)


def write_site(template, out):
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{template.site}_site.lef").write_text(views.site_lef(template))


def build_all(template, out, selected=None):
    for name in selected or names():
        build(name, template, out)
    write_site(template, out)


def build_variants(path, template, out):
    base, found = variants(path)
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    source = f"cells/{base}.yaml, sizing/{base}.yaml and {shown}"
    for cell, sizing in found:
        write(cell, sizing, draw_sized(cell, sizing, template), template, out, source)
    write_site(template, out)
