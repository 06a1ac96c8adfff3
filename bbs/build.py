import copy
import re

import yaml

from bbs import layout, logic, placement, rules, sizing, views
from bbs.template import NM_PER_UM, ROOT

CELLS = ROOT / "cells"
SIZING = ROOT / "sizing"

# Search limits of the placement, by count.
ALIGNMENTS = 20
ROUNDS = 20
TRIES = 20000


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
    return views.widths(sizing)


def draw(name, template):
    cell = description(name)
    if cell.get("kind") == "tap":
        drawing = layout.Drawing(name, template, cell["sites"])
        layout.tap(drawing)
        return cell, None, drawing
    sizing = sizing_record(name)
    return cell, sizing, draw_sized(cell, sizing, template)


def inverter_only(stages):
    return len(stages) == 1 and all(len(stage.chains(kind)) == 1 and len(stage.chains(kind)[0]) == 1
                                    for stage in stages for kind in placement.KINDS)


def draw_sized(cell, sizing, template):
    name = cell["name"]
    if cell.get("style", "branch") != "branch":
        raise ValueError(f"{name}: style {cell['style']!r} is not drawn yet, only branch")
    stages = logic.stages(cell)
    logic.check(cell, stages)
    width = widths(sizing)
    folds = views.fingers(cell, sizing)
    drawing = layout.Drawing(name, template, sizing["sites"])
    if inverter_only(stages):
        stage = stages[0].output
        if set(width) != {(stage, "nmos", 0, 0), (stage, "pmos", 0, 0)} or set(folds.values()) != {1}:
            raise ValueError(f"{name}: the inverter takes one NMOS and one PMOS of one finger, "
                             f"its record has {sorted(width)}")
        layout.inverter(drawing, width[(stage, "nmos", 0, 0)], width[(stage, "pmos", 0, 0)])
        return drawing
    finger = {key: value // folds[key[:3]] for key, value in width.items()}
    ports = set(cell["pins"]) | {"VDD", "VSS"}
    try:
        plan = recorded_plan(sizing, stages, folds) or plan_of(
            stages, folds, drawable(cell, template, finger))
    except placement.PlacementError as error:
        raise ValueError(f"{name}: {error}") from None
    if drawing.sites is None:
        drawing.sites = layout.sites_needed(template, plan, finger)
    layout.branch(drawing, plan, finger, ports)
    return drawing


def recorded_plan(sizing, stages, folds):
    """The plan of the record's placement, wired again, or None where the record has
    no placement. A variant whose fingers differ from its base searches again."""
    rows = sizing.get("placement")
    if rows is None:
        return None
    fingers = {key: count for key, count in folds.items() if count > 1}
    try:
        plan = placement.decode(rows, stages, fingers)
    except placement.PlacementError:
        if sizing.get("variant"):
            return None
        raise
    if placement.wire(plan, ROUNDS) is None:
        raise placement.PlacementError("the recorded placement no longer wires in the band")
    return plan


def plan_of(stages, folds, accept=None):
    return placement.place(stages, {key: count for key, count in folds.items() if count > 1},
                           ALIGNMENTS, ROUNDS, TRIES, accept)


def drawable(cell, template, finger):
    """Whether a wired plan draws at these finger widths, its pins included."""
    ports = set(cell["pins"]) | {"VDD", "VSS"}

    def accept(plan):
        drawing = layout.Drawing(cell["name"], template, layout.sites_needed(template, plan, finger))
        try:
            layout.branch(drawing, plan, finger, ports)
        except ValueError:
            return False
        return True
    return accept


def starting_record(name, template, rows=None):
    """The text of sizing/NAME.yaml for a cell's starting sizing, with its placement
    searched for, or taken from rows and wired again."""
    cell = description(name)
    stages = logic.stages(cell)
    logic.check(cell, stages)
    devices = sizing.start(cell, template)
    record = {"cell": name, "swept": False, "start": cell["start"], "sites": 0, "devices": devices}
    folds = views.fingers(cell, record)
    finger = {key: value // folds[key[:3]] for key, value in widths(record).items()}
    if inverter_only(stages):
        raise ValueError(f"{name}: an inverter keeps its own record")
    record["placement"] = rows
    plan = recorded_plan(record, stages, folds) or plan_of(stages, folds,
                                                           drawable(cell, template, finger))
    record["sites"] = layout.sites_needed(template, plan, finger)
    rows = placement.encode(plan)
    lines = [f"# Generated by `python3 -m bbs start {name}` from cells/{name}.yaml. "
             f"A starting point, not swept.",
             f"cell: {name}", "swept: false",
             f"start: {{ratio: {cell['start']['ratio']}, nmos: {cell['start']['nmos']}, "
             f"pmos: {cell['start']['pmos']}}}",
             f"sites: {record['sites']}", "devices:"]
    for device in devices:
        fields = ", ".join(f"{key}: {value}" for key, value in device.items())
        lines.append(f"  - {{{fields}}}")
    lines += ["placement:", f"  nmos: \"{rows['nmos']}\"", f"  pmos: \"{rows['pmos']}\""]
    return "\n".join(lines) + "\n"


def variant(name, base, device_widths):
    """A library cell's description and sizing record under a new name, with some
    device widths in µm changed. A width may come as {width, fingers} to fold its
    chain. A branch cell's variant takes the sites that its drawing needs."""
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
        if isinstance(width, dict):
            if set(width) != {"width", "fingers"}:
                raise ValueError(f"{name}: {device} takes width and fingers, not {width!r}")
            devices[device]["fingers"] = width["fingers"]
            width = width["width"]
        if not rules.number(width):
            raise ValueError(f"{name}: width {width!r} of {device} is not a number")
        devices[device]["width"] = width
    if not inverter_only(logic.stages(cell)):
        sizing["sites"] = None
        sizing["variant"] = True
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
    cell = description(name)
    if cell.get("drawn", True) is False:
        # A cell of the plan whose layout is not drawn yet has its model only. It
        # stands in signoff/pending.
        (out / "verilog").mkdir(parents=True, exist_ok=True)
        (out / "verilog" / f"{name}.v").write_text(views.verilog(cell))
        return
    write(*draw(name, template), template, out)


def drawn(name):
    return description(name).get("drawn", True) is not False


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
    for cell, record in found:
        write(cell, record, draw_sized(cell, record, template), template, out, source)
    write_site(template, out)
