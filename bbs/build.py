import yaml

from bbs import layout, views
from bbs.template import NM_PER_UM, ROOT

CELLS = ROOT / "cells"
SIZING = ROOT / "sizing"


def description(name):
    path = CELLS / f"{name}.yaml"
    if not path.is_file():
        raise FileNotFoundError(f"no cell description {path.relative_to(ROOT)}")
    return yaml.safe_load(path.read_text())


def names():
    return sorted(path.stem for path in CELLS.glob("*.yaml"))


def widths(sizing, template):
    """Record widths in nm by (type, chain, position), snapped to the grid and held to Act.a."""
    result = {}
    for key, device in views.records(sizing, sizing["cell"]).items():
        width = round(device["width"] * NM_PER_UM / template.grid) * template.grid
        if width < template.rules["Act.a"]:
            raise ValueError(f"{sizing['cell']}: {device['name']} is narrower than Act.a")
        result[key] = width
    return result


def draw(name, template):
    cell = description(name)
    if cell.get("kind") == "tap":
        drawing = layout.Drawing(name, template, cell["sites"])
        layout.tap(drawing)
        return cell, None, drawing
    sizing = yaml.safe_load((SIZING / f"{name}.yaml").read_text())
    drawing = layout.Drawing(name, template, sizing["sites"])
    width = widths(sizing, template)
    if set(width) != {("nmos", 0, 0), ("pmos", 0, 0)}:
        raise ValueError(f"{name}: the inverter takes one NMOS and one PMOS, "
                         f"its record has {sorted(width)}")
    layout.inverter(drawing, width[("nmos", 0, 0)], width[("pmos", 0, 0)])
    return cell, sizing, drawing


def build(name, template, out):
    cell, sizing, drawing = draw(name, template)
    for folder in ("gds", "spice", "lef", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds = out / "gds" / f"{name}.gds"
    drawing.gds(gds)
    length = template.rules["Gat.a"] / NM_PER_UM
    (out / "spice" / f"{name}.spice").write_text(
        views.schematic(cell, sizing or {"devices": []}, length))
    (out / "lef" / f"{name}.lef").write_text(views.lef(gds, cell, template))
    (out / "verilog" / f"{name}.v").write_text(views.verilog(cell))


def build_all(template, out, selected=None):
    for name in selected or names():
        build(name, template, out)
    (out / "lef" / f"{template.site}_site.lef").write_text(views.site_lef(template))
