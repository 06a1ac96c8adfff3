import copy
import random
import re
from decimal import Decimal

import yaml

from bbs import area, layout, logic, placement, rules, sizing, views, wiring
from bbs.template import NM_PER_UM, ROOT
from bbs.template import load as load_template

CELLS = ROOT / "cells"
SIZING = ROOT / "sizing"

# Search limits of the drawer, by count: placements, gate pitches by which the rows may
# shift, empty columns added, ways of adding them to each placement, orders of the nets,
# rounds of negotiation, pairs of rows costed before the placements are chosen, and
# placements routed in all. No probe cell or width case has needed more than 4 routed,
# and a placement that fails every order and round takes up to 15 s at bbs_ha0_1's widest
# candidates, so 6 keep a search that finds no wiring near two minutes.
LIMITS = {"placements": 40, "shifts": 2, "empty": 2, "openings": 8, "orders": 4, "rounds": 60,
          "options": 30000, "routed": 6}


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


def ports(cell):
    return set(cell["pins"]) | set(placement.RAILS.values())


def draw(name, template):
    cell = description(name)
    if cell.get("kind") == "tap":
        drawing = layout.Drawing(name, template, cell["sites"])
        layout.tap(drawing)
        return cell, None, drawing
    sizing = sizing_record(name)
    return cell, sizing, draw_sized(cell, sizing, template)


def draw_sized(cell, sizing, template, fresh=True):
    """The drawing of a cell at a record's widths: the record's own placement and
    wiring where it has them, its placement wired again where it has no wiring, and
    the drawer's search where it has neither, where the placement does not wire and
    fresh is set, or where it is marked as a variant to search."""
    name = cell["name"]
    stages = logic.stages(cell)
    logic.check(cell, stages)
    devices = placement.transistors(views.devices(cell, sizing))
    try:
        drawing = None
        if sizing.get("placement") and not sizing.get("variant"):
            try:
                drawing = layout.recorded(name, template, devices, ports(cell), sizing["placement"],
                                          sizing.get("wiring") or {}, LIMITS, fresh,
                                          frame_of(cell, sizing), cell.get("placement"))
            except layout.ReuseError:
                # A device wider than the recorded drawing needs a drawing of its own.
                if not fresh:
                    raise
            except placement.PlacementError:
                # A width case that folds has other devices than its base's placement.
                if not fresh:
                    raise
                if not sizing.get("wiring"):
                    drawing = None
                else:
                    raise
        if drawing is None:
            drawing = layout.search(name, template, devices, ports(cell), LIMITS, cell.get("placement"))
    except (placement.PlacementError, wiring.WiringError) as error:
        said = str(error)
        raise ValueError(said if said.startswith(f"{name}: ") else f"{name}: {said}") from None
    if sizing.get("sites") and drawing.sites != sizing["sites"]:
        raise ValueError(f"{name}: the drawing needs {drawing.sites} sites, its record says "
                         f"{sizing['sites']}")
    return drawing


def frame_of(cell, sizing):
    """Widths in nm by transistor that a record's drawing was wired for: each device's
    wired width where the record gives one, its own width where not."""
    wired = copy.deepcopy(sizing)
    for device in wired["devices"]:
        device["width"] = device.get("wired", device["width"])
    return {row[0]: row[6] for row in views.devices(cell, wired)}


def layout_lines(drawing):
    """The record's lines of a drawing's placement, wiring and search."""
    choice = drawing.choice
    lines = ["placement:"] + [f"  {kind}: \"{choice['placement'][kind]}\""
                              for kind in placement.KINDS + ("anchor",)]
    lines.append("wiring:")
    lines += [f"  {net}: \"{keys}\"" for net, keys in sorted(choice["wiring"].items())]
    searched = choice.get("searched")
    if searched:
        lines.append("searched: {" + ", ".join(f"{k}: {v}" for k, v in searched.items()) + "}")
    return lines


def starting_record(name, template, rows=None):
    """The text of sizing/NAME.yaml for a cell's starting sizing, with the placement
    and wiring that the drawer's search finds, from the description's placement and its
    openings first where the description gives one, or on the placement rows wired
    again."""
    cell = description(name)
    stages = logic.stages(cell)
    logic.check(cell, stages)
    devices = sizing.start(cell, template)
    record = {"cell": name, "swept": False, "start": cell["start"], "sites": None,
              "devices": devices, "variant": rows is None, "placement": rows, "wiring": {}}
    if rows is not None:
        record["wiring"] = {net: "" for net in ports(cell)}
    # Placement rows that no longer wire are refused rather than searched past.
    drawing = draw_sized(cell, record, template, fresh=rows is None)
    lines = [f"# Generated by `bbs start {name}` from cells/{name}.yaml. "
             f"A starting point, not swept.",
             f"cell: {name}", "swept: false",
             "start: {" + ", ".join(f"{key}: {value}" for key, value in cell["start"].items()) + "}",
             f"sites: {drawing.sites}", "devices:"]
    for device in devices:
        fields = ", ".join(f"{key}: {value}" for key, value in device.items())
        lines.append(f"  - {{{fields}}}")
    return "\n".join(lines + layout_lines(drawing)) + "\n"


def placed_record(name, template):
    """The text of a swept record with the placement and wiring that the drawer's
    search finds at its widths, its figures kept."""
    path = SIZING / f"{name}.yaml"
    record = sizing_record(name)
    cell = description(name)
    drawing = draw_sized(cell, dict(record, sites=None, variant=True), template)
    kept = []
    for line in path.read_text().splitlines():
        if line.startswith(("placement:", "wiring:", "searched:")):
            break
        if line.startswith("sites:"):
            line = f"sites: {drawing.sites}"
        # The new drawing is wired for the record's own widths.
        line = re.sub(r", wired: [0-9.]+}$", "}", line)
        kept.append(line)
    kept[0] = kept[0].split(" Placement and wiring from")[0] + \
        f" Placement and wiring from `bbs place {name}`."
    return "\n".join(kept + layout_lines(drawing)) + "\n"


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
    # A width case starts from its base's placement, wired again at its own widths.
    sizing["sites"] = None
    sizing.pop("wiring", None)
    for device in sizing["devices"]:
        device.pop("wired", None)
    return cell, sizing


def variants(path):
    """The base cell of a list of variants at path, and each variant as
    (description, sizing record)."""
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise ValueError(f"{path}: cannot read the list of variants: {error}") from None
    if not isinstance(data, dict) or not any(isinstance(data.get(key), dict) and data[key]
                                             for key in ("variants", "reuse")):
        raise ValueError(f"{path}: we expect a mapping with base and variants")
    base = data.get("base")
    if not isinstance(base, str):
        raise ValueError(f"{path}: base {base!r} is not a cell name")
    placements = data.get("placements") or {}
    unknown = sorted(set(placements) - set(data.get("variants") or {}))
    if unknown:
        raise ValueError(f"{path}: placements for no variant: {', '.join(unknown)}")
    found = []
    for name, widths_of in (data.get("reuse") or {}).items():
        found.append(narrower(name, base, widths_of))
    for name, device_widths in (data.get("variants") or {}).items():
        if not isinstance(device_widths, dict) or not device_widths:
            raise ValueError(f"{path}: {name} gives no device widths")
        cell, sizing = variant(name, base, device_widths)
        # A variant may give its own placement, which the drawer wires again.
        if name in placements:
            sizing["placement"] = placements[name]
        found.append((cell, sizing))
    return base, found


def narrower(name, base, choice, template=None):
    """A library cell under a new name, on its recorded drawing at narrower widths:
    "least" puts every device at Act.a, "half" halves every chain but the longest of
    its kind in each stage, and {seed: N} draws each finger's width on the grid between
    Act.a and the drawing's from a generator seeded with N. A device may be named with
    a width too, as {DEVICE: WIDTH}, which may pass the drawing's."""
    template = template or load_template()
    cell = copy.deepcopy(description(base))
    record = copy.deepcopy(sizing_record(base))
    if not re.fullmatch(r"[A-Za-z_]\w*", name) or name in names():
        raise ValueError(f"{name}: a narrower case takes a new cell name")
    if not record.get("wiring"):
        raise ValueError(f"{name}: {base} has no recorded wiring to draw again")
    cell["name"] = record["cell"] = name
    least, grid = template.rules["Act.a"], template.grid
    stages = {stage.output: stage for stage in logic.stages(cell)}
    generator = random.Random(choice["seed"]) if isinstance(choice, dict) and set(choice) == {"seed"} else None
    named = choice if isinstance(choice, dict) and generator is None else {}
    if choice not in ("least", "half") and generator is None and not named:
        raise ValueError(f"{name}: we expect least, half, {{seed: N}} or device widths, not {choice!r}")
    unknown = sorted(set(named) - {device["name"] for device in record["devices"]})
    if unknown:
        raise ValueError(f"{name}: {base} has no device {', '.join(unknown)}")
    for device in record["devices"]:
        count = device["fingers"]
        device["wired"] = device.get("wired", device["width"])
        wired = area.nanometres(str(device["wired"])) // count
        longest = sizing.longest(stages[device["stage"]].chains(device["type"]))
        if choice == "least":
            finger = least
        elif choice == "half":
            finger = wired if device["chain"] == longest else max(sizing.snap(Decimal(wired) / 2, grid), least)
        elif generator is not None:
            finger = least + grid * generator.randint(0, (wired - least) // grid)
        elif device["name"] in named:
            finger = area.nanometres(str(named[device["name"]])) // count
        else:
            finger = wired
        device["width"] = finger * count / NM_PER_UM
    record["sites"] = None
    record["reuse"] = True
    return cell, record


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
    """Draw every variant of a list but those that it names under misses, which the
    drawer does not draw yet. Each miss is printed with its reason, and
    signoff/pending holds it."""
    base, found = variants(path)
    misses = yaml.safe_load(path.read_text()).get("misses") or {}
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    source = f"cells/{base}.yaml, sizing/{base}.yaml and {shown}"
    unknown = sorted(set(misses) - {cell["name"] for cell, _ in found})
    if unknown:
        raise ValueError(f"{shown} lists misses that are no variant: {', '.join(unknown)}")
    for cell, record in found:
        if cell["name"] in misses:
            print(f"bbs: listed miss {cell['name']}, not drawn: {misses[cell['name']]}")
            continue
        if record.get("reuse"):
            devices = placement.transistors(views.devices(cell, record))
            drawing = layout.reused(cell["name"], template, devices, ports(cell), record["placement"],
                                    record["wiring"], frame_of(cell, record))
        else:
            drawing = draw_sized(cell, record, template)
        write(cell, record, drawing, template, out, source)
    write_site(template, out)
