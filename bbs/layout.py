import bisect
import itertools
from dataclasses import dataclass, field
from typing import NamedTuple

import gdstk

from bbs import placement, wiring
from bbs.template import GDS_PRECISION, GDS_TIMESTAMP, GDS_UNIT


class ReuseError(ValueError):
    pass


class SearchError(wiring.WiringError):
    """A search that found no wiring, with the counts that it reached."""

    def __init__(self, message, searched):
        super().__init__(message)
        self.searched = searched


class Box(NamedTuple):
    left: int
    bottom: int
    right: int
    top: int


@dataclass
class Drawing:
    name: str
    template: object
    sites: int
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    @property
    def width(self):
        return self.sites * self.template.site_width

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box at ({x0}, {y0})")
        self.boxes.append((layer, (x0, y0, x1, y1)))

    def metal(self, net, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)
        self.labels.append((net, (x0, y0, x1, y1)))

    def gds(self, path):
        t = self.template
        library = gdstk.Library(unit=GDS_UNIT, precision=GDS_PRECISION)
        cell = library.new_cell(self.name)
        for layer, (x0, y0, x1, y1) in self.boxes:
            number, datatype = t.layers[layer]
            cell.add(gdstk.rectangle(t.micron(x0, y0), t.micron(x1, y1),
                                     layer=number, datatype=datatype))
        pin_layer, pin_type = t.layers["Metal1.pin"]
        text_layer, text_type = t.layers["Metal1.text"]
        named = {}
        for net, (x0, y0, x1, y1) in self.labels:
            cell.add(gdstk.rectangle(t.micron(x0, y0), t.micron(x1, y1),
                                     layer=pin_layer, datatype=pin_type))
            named.setdefault(net, ((x0 + x1) // 2, (y0 + y1) // 2))
        for net, (x, y) in sorted(named.items()):
            cell.add(gdstk.Label(net, t.micron(x, y), layer=text_layer,
                                 texttype=text_type))
        library.write_gds(str(path), timestamp=GDS_TIMESTAMP)


def frame(drawing, psd=True):
    t = drawing.template
    width, height = drawing.width, t.height

    drawing.metal("VSS", 0, -t.rail_half, width, t.rail_half)
    drawing.metal("VDD", 0, height - t.rail_half, width, height + t.rail_half)
    drawing.box("NWell", -t.nwell_overhang, t.well_edge,
                width + t.nwell_overhang, height + t.nwell_overhang)
    if psd:
        drawing.box("pSD", -t.psd_overhang, t.well_edge,
                    width + t.psd_overhang, height + t.psd_rail_overhang)
    drawing.box("prBoundary", 0, 0, width, height)


def contacts(drawing, centre, low, high, vertical=True):
    """Contacts at the least pitch, centred in [low, high] along the column, drawn."""
    try:
        placed = column_of_contacts(drawing.template, centre, low, high)
    except ValueError as error:
        raise ValueError(f"{drawing.name}: {error}") from None
    if not vertical:
        placed = [Box(box.bottom, box.left, box.top, box.right) for box in placed]
    for box in placed:
        drawing.box("Cont", *box)
    return placed


def check_width(name, template, kind, width):
    """Refuse a finger width off the grid, under Act.a or over its row's maximum."""
    t = template
    least, most = t.rules["Act.a"], t.nmos_max if kind == "nmos" else t.pmos_max
    said = f"{name}: {kind} width {t.micron(width)[0]} um is"
    if width % t.grid:
        raise ValueError(f"{said} off the {t.micron(t.grid)[0]} um grid")
    if width < least:
        raise ValueError(f"{said} under Act.a ({t.micron(least)[0]} um)")
    if width > most:
        raise ValueError(f"{said} over the {kind} row's one-finger maximum of "
                         f"{t.micron(most)[0]} um")


def span(template, kind, extent, anchor="rail"):
    """Bottom and top of diffusion of this extent, held to its rail's edge of the row
    or to the band's."""
    low = {"nmos": template.nmos_bottom, "pmos": template.pmos_top}[kind]
    high = {"nmos": template.nmos_top, "pmos": template.pmos_bottom}[kind]
    edge = low if anchor == "rail" else high
    inward = (kind == "nmos") == (anchor == "rail")
    return (edge, edge + extent) if inward else (edge - extent, edge)


class Cell:
    """The fixed shapes of a placed plan: diffusion, contacts with their Metal1, gate
    poly, and the terminals by which the wiring grid reaches them."""

    def __init__(self, name, template, plan, devices, ports, frame=None):
        self.name, self.template, self.plan = name, template, plan
        self.devices = {d.name: d for d in devices}
        self.ports = set(ports)
        self.frame = dict(frame) if frame is not None else {d.name: d.width for d in devices}
        for device in devices:
            check_width(name, template, device.kind, device.width)
            if device.name not in self.frame:
                raise ReuseError(f"{name}: the drawing has no width for {device.name}")
            check_width(name, template, device.kind, self.frame[device.name])
            if device.width > self.frame[device.name]:
                raise ReuseError(f"{name}: {device.name} at {template.micron(device.width)[0]} um is "
                                 f"wider than the drawing's {template.micron(self.frame[device.name])[0]} um")
        self.extent = {kind: {} for kind in placement.KINDS}
        self.reach = {kind: {} for kind in placement.KINDS}
        for kind in placement.KINDS:
            for slot, token in enumerate(plan.row(kind)):
                if isinstance(token, placement.Contact):
                    self.extent[kind][slot] = self._extent(kind, slot, self.width_of)
                    self.reach[kind][slot] = self._extent(kind, slot, self.frame_of)
        self.x = self._positions()
        r = template.rules
        self.margin = max(r["Cnt.a"] // 2 + r["Cnt.c"] + template.side_active,
                          r["M1.a"] // 2 + template.side_metal)
        right = self.x[-1] + self.margin
        self.sites = -(-right // template.site_width)
        self.width = self.sites * template.site_width
        self.diffusion, self.shapes, self.terminals = [], {}, []
        self._diffusion()
        self._contacts()
        self._gates()

    def width_of(self, kind, slot):
        token = self.plan.row(kind)[slot] if 0 <= slot < self.plan.slots else None
        return self.devices[token.device].width if isinstance(token, placement.Gate) else None

    def frame_of(self, kind, slot):
        """The width that the drawing was wired for, of the gate at slot."""
        token = self.plan.row(kind)[slot] if 0 <= slot < self.plan.slots else None
        return self.frame[token.device] if isinstance(token, placement.Gate) else None

    def _window(self, kind, extent, net):
        """Where contacts may sit on a column of this extent. A column off the rail keeps
        its Metal1 M1.b from the rail."""
        t = self.template
        r = t.rules
        low, high = span(t, kind, extent, self.plan.anchor[kind])
        low, high = low + r["Cnt.c"], high - r["Cnt.c"]
        if net != placement.RAILS[kind]:
            keep = t.rail_half + r["M1.b"] + r["M1.c1"]
            low, high = (max(low, keep), high) if kind == "nmos" else (low, min(high, t.height - keep))
        if self.plan.anchor[kind] == "rail":
            # Contacts leave the template's free Metal1 tracks on the band side of the row.
            room = t.free_tracks[kind] * (r["M1.a"] + r["M1.b"]) + r["M1.c1"]
            low, high = (low, min(high, t.nmos_top - room)) if kind == "nmos" else \
                (max(low, t.pmos_bottom + room), high)
        return low, high

    def _extent(self, kind, slot, width_of):
        """Height of a contact column's diffusion: its widest neighbour, or more where
        that leaves no room for a contact."""
        t = self.template
        r = t.rules
        net = self.plan.row(kind)[slot].net
        sides = [w for w in (width_of(kind, slot - 1), width_of(kind, slot + 1)) if w]
        extent = max(sides, default=r["Act.a"])
        most = t.nmos_max if kind == "nmos" else t.pmos_max
        while extent < most:
            low, high = self._window(kind, extent, net)
            if high - low >= r["Cnt.a"]:
                break
            extent += t.grid
        return extent

    def _gap(self, left, right):
        """Least centre distance from slot left to slot right, for every set of widths
        up to the drawing's. Every width of the sizing loop reaches Act.a, where a
        contact's diffusion is taller than its gate and two tapered gates differ, so
        the gaps are those of unequal neighbours whatever the widths."""
        t = self.template
        r = t.rules
        gate, node = (left, right) if left % 2 else (right, left)
        gap = t.gate_to_contact
        shared, contacted = [], False
        for kind in placement.KINDS:
            token = self.plan.row(kind)[node]
            if isinstance(token, placement.Contact):
                contacted = True
                if self.width_of(kind, gate):
                    gap = max(gap, t.gate_to_widened_contact)
            elif isinstance(token, placement.Shared):
                shared.append(kind)
        if shared and not contacted:
            # Gates beside a node without contact keep the drain extension of the wider
            # one and Gat.d from the other's end cap.
            pitch = r["Gat.a"] + r["Act.c"] + r["Gat.d"]
            gap = -(-pitch // (2 * t.grid)) * t.grid
        return gap

    def _positions(self):
        r = self.template.rules
        x = [max(r["Cnt.a"] // 2 + r["Cnt.c"] + self.template.side_active,
                 r["M1.a"] // 2 + self.template.side_metal)]
        for slot in range(1, self.plan.slots):
            x.append(x[-1] + self._gap(slot - 1, slot))
        return x

    def add(self, net, layer, box):
        self.shapes.setdefault(net, {}).setdefault(layer, []).append(Box(*box))

    def _diffusion(self):
        t = self.template
        r = t.rules
        reach = r["Cnt.a"] // 2 + r["Cnt.c"]
        extension = r["Gat.a"] // 2 + r["Act.c"]
        for kind in placement.KINDS:
            for slot, token in enumerate(self.plan.row(kind)):
                x = self.x[slot]
                if isinstance(token, placement.Gate):
                    low, high = span(t, kind, self.devices[token.device].width, self.plan.anchor[kind])
                    self.diffusion.append(Box(x - extension, low, x + extension, high))
                elif isinstance(token, placement.Contact):
                    low, high = span(t, kind, self.extent[kind][slot], self.plan.anchor[kind])
                    self.diffusion.append(Box(x - reach, low, x + reach, high))

    def _contacts(self):
        """Each contact column's contacts from its anchored end at the least pitch, as
        many as its own diffusion holds, under the Metal1 of the drawing's widths."""
        t = self.template
        r = t.rules
        half = r["Cnt.a"] // 2
        cap = r["M1.c1"]
        for kind in placement.KINDS:
            for slot, token in enumerate(self.plan.row(kind)):
                if not isinstance(token, placement.Contact):
                    continue
                x = self.x[slot]
                inward = (kind == "nmos") == (self.plan.anchor[kind] == "rail")
                drawn = anchored_contacts(t, x, *self._window(kind, self.reach[kind][slot], token.net), inward)
                low, high = self._window(kind, self.extent[kind][slot], token.net)
                for box in drawn:
                    if low <= box.bottom and box.top <= high:
                        self.add(token.net, "Cont", box)
                bottom = min(box.bottom for box in drawn) - cap
                top = max(box.top for box in drawn) + cap
                if token.net == placement.RAILS[kind]:
                    bottom, top = (-t.rail_half, top) if kind == "nmos" else (bottom, t.height + t.rail_half)
                    self.add(token.net, "Metal1", (x - half, bottom, x + half, top))
                    continue
                strap = Box(x - half, bottom, x + half, top)
                self.add(token.net, "Metal1", strap)
                self.terminals.append(("Metal1", token.net, f"{kind}{slot}", strap))

    def _gates(self):
        t = self.template
        r = t.rules
        half = r["Gat.a"] // 2
        for slot, lower, upper in self.plan.gates():
            x = self.x[slot]
            stubs = []
            for kind, net in zip(placement.KINDS, (lower, upper)):
                if net is None:
                    continue
                low, high = span(t, kind, self.frame_of(kind, slot), self.plan.anchor[kind])
                stubs.append((net, max(low - r["Gat.c"], t.poly_margin),
                              min(high + r["Gat.c"], t.height - t.poly_margin)))
            if len(stubs) == 2 and lower == upper:
                stubs = [(lower, stubs[0][1], stubs[1][2])]
            for net, bottom, top in stubs:
                stub = Box(x - half, bottom, x + half, top)
                self.add(net, "GatPoly", stub)
                self.terminals.append(("GatPoly", net, f"g{slot}.{bottom}", stub))

    def nets(self):
        """Nets that the wiring joins: every net but the rails."""
        return sorted({net for _, net, _, _ in self.terminals} | (self.ports - set(placement.RAILS.values())))


def anchored_contacts(template, centre, low, high, upward):
    """Boxes of contacts at the least pitch in [low, high], from low where upward is
    set and from high where not, so that a shorter window keeps a subset of them."""
    t = template
    size = t.rules["Cnt.a"]
    count = (high - low + t.rules["Cnt.b"]) // t.contact_pitch
    if count < 1:
        raise ValueError(f"no room for a contact in {low}..{high}")
    half = size // 2
    starts = [low + index * t.contact_pitch if upward else high - size - index * t.contact_pitch
              for index in range(count)]
    return sorted(Box(centre - half, start, centre + half, start + size) for start in starts)


def column_of_contacts(template, centre, low, high):
    """Boxes of contacts at the least pitch, centred in [low, high]."""
    t = template
    size, space = t.rules["Cnt.a"], t.rules["Cnt.b"]
    count = (high - low + space) // t.contact_pitch
    if count < 1:
        raise ValueError(f"no room for a contact in {low}..{high}")
    length = count * size + (count - 1) * space
    start = t.snap_down(low + (high - low - length) // 2)
    half = size // 2
    return [Box(centre - half, start + index * t.contact_pitch, centre + half,
                start + index * t.contact_pitch + size) for index in range(count)]


def grid_of(cell, refuse=False):
    """The wiring grid of a cell: slot columns and pin columns, and levels at a pitch
    that divides the pin tracks' pitch. Where refuse is set, a grid on which some
    terminal has no path on the fixed shapes raises wiring.Unreachable before its
    conflict table is built."""
    t = cell.template
    r = t.rules
    middles = {(a + b) // 2 // t.grid * t.grid for a, b in zip(cell.x, cell.x[1:])}
    columns = sorted(set(cell.x) | middles | {t.track_x(k) for k in range(cell.sites)})
    levels = list(range(0, t.height + 1, t.wiring_pitch))

    column_of = {x: i for i, x in enumerate(columns)}
    terminals = []
    for layer, net, name, box in cell.terminals:
        half = r["M1.a"] // 2 if layer == "Metal1" else r["Gat.a"] // 2
        column = column_of[(box.left + box.right) // 2]
        terminal = wiring.Terminal(name, net)
        # A node whose square meets the shape is on it, and the nearest node beyond each
        # end joins it by an extension.
        low = bisect.bisect_left(levels, box.bottom - half)
        high = bisect.bisect_right(levels, box.top + half)
        for j in range(low, high):
            terminal.entries.append(((layer, column, j), None))
        for j in [low - 1] * (low > 0) + [high] * (high < len(levels)):
            y = levels[j]
            reach = (Box(box.left, y - half, box.right, box.bottom) if y < box.bottom
                     else Box(box.left, box.top, box.right, y + half))
            element = wiring.Element(f"x{layer[0]}.{name}.{j}", {layer: [reach]}, ((layer, column, j),))
            terminal.entries.append(((layer, column, j), element))
        terminals.append(terminal)

    landings = {}
    wide, long = t.pad_width // 2, t.pad_length // 2
    level_of = {y: j for j, y in enumerate(levels)}
    spots = [(column_of[t.track_x(k)], level_of[t.track_y(track)], t.track_x(k), t.track_y(track))
             for k in range(cell.sites) for track in range(t.first_pin_track, t.last_pin_track + 1)]
    for net in sorted(cell.ports - set(placement.RAILS.values())):
        for i, j, x, y in spots:
            for turn, (half_x, half_y) in enumerate(((wide, long), (long, wide))):
                box = Box(x - half_x, y - half_y, x + half_x, y + half_y)
                element = wiring.Element(f"p.{net}.{i}.{j}.{turn}", {"Metal1": [box]},
                                         (("Metal1", i, j),))
                landings.setdefault(net, []).append((("Metal1", i, j), element))

    fixed = {net: {layer: [tuple(b) for b in boxes] for layer, boxes in layers.items()}
             for net, layers in cell.shapes.items()}
    rails = {"VSS": (0, -t.rail_half, cell.width, t.rail_half),
             "VDD": (0, t.height - t.rail_half, cell.width, t.height + t.rail_half)}
    for net, box in rails.items():
        fixed.setdefault(net, {}).setdefault("Metal1", []).append(box)
    return wiring.Grid(t, columns, levels, cell.width, fixed, [tuple(b) for b in cell.diffusion],
                       terminals, landings, refuse)


def route(cell, grid, orders, rounds):
    """Wire every net of a cell. Returns element keys by net and the orders tried."""
    by_net = {}
    for terminal in grid.terminals:
        by_net.setdefault(terminal.net, []).append(terminal)
    nets = {net: by_net.get(net, []) for net in cell.nets()}
    pins = cell.ports - set(placement.RAILS.values())
    return wiring.wire(grid, nets, pins, orders, rounds)


def draw(cell, grid, routes):
    """The drawing of a cell and its wiring. A port's pin is the piece of its Metal1
    that holds its landing."""
    t = cell.template
    shapes = wiring.finish(grid, routes)
    if shapes is None:
        raise ValueError(f"{cell.name}: the wiring leaves a notch, a gap or a small piece "
                         f"that no fill mends")
    landing = {net: Box(*grid.elements[key].boxes["Metal1"][0])
               for net, keys in routes.items() for key in keys if key.startswith("p.")}
    drawing = Drawing(cell.name, t, cell.sites)
    frame(drawing)
    for box in cell.diffusion:
        drawing.box("Activ", *box)
    for net in sorted(shapes):
        for layer in ("GatPoly", "Cont"):
            for box in shapes[net].get(layer, []):
                drawing.box(layer, *box)
        if net in placement.RAILS.values():
            for box in shapes[net].get("Metal1", []):
                if box[0] > 0 or box[2] < cell.width:
                    drawing.box("Metal1", *box)
            continue
        metal = [Box(*box) for box in shapes[net].get("Metal1", [])]
        pin = []
        if net in landing:
            pin = next(piece for piece in wiring.pieces(metal) if tuple(landing[net]) in piece)
            drawing.metal(net, *landing[net])
        for box in metal:
            if tuple(box) in pin:
                drawing.metal(net, *box)
            else:
                drawing.box("Metal1", *box)
    return drawing


def wiring_text(routes):
    """Each net's wiring as text for a record, the elements without the nodes that
    they join."""
    return {net: " ".join(k for k in keys if not k.startswith("n")) for net, keys in routes.items()}


def split_room(template):
    """The widest pair of devices that the search puts in a split column. One gate
    leaves its column by a poly of Gat.a that keeps Gat.d from its diffusion, and that
    poly keeps Gat.b from the other gate's end cap."""
    r = template.rules
    escape = r["Gat.d"] + r["Gat.a"]
    return template.pmos_top - template.nmos_bottom - r["Gat.c"] - escape - r["Gat.b"]


def estimate(cell):
    """The poly and Metal1 length that a cell's nets must span, weighted as the wiring
    weighs them: for each net the width of the columns of its gates in poly, and the
    width of the columns of its contacts and any gap between the two in Metal1. It
    counts lengths across the cell only."""
    spans = {}
    for layer, net, _, box in cell.terminals:
        centre = (box.left + box.right) // 2
        low, high = spans.setdefault(net, {}).get(layer, (centre, centre))
        spans[net][layer] = (min(low, centre), max(high, centre))
    poly = metal = 0
    for layers in spans.values():
        gates, contacts = layers.get("GatPoly"), layers.get("Metal1")
        poly += gates[1] - gates[0] if gates else 0
        metal += contacts[1] - contacts[0] if contacts else 0
        if gates and contacts:
            metal += max(0, contacts[0] - gates[1], gates[0] - contacts[1])
    return wiring.COST[wiring.POLY] * poly + wiring.COST[wiring.METAL] * metal


def order_of(plan):
    """Skewed joins, split columns and near crossings of a plan, the search's order
    after its sites."""
    return placement.cost(plan.nmos, plan.pmos, 0)[1:-1]


def ranked(name, template, devices, ports, limits):
    """Every placement and every opening of it, as (key, empty columns, cell) in the
    order in which the search routes them: by sites, then order_of, then estimate,
    then the order of the placements and of their openings."""
    plans = placement.candidates(devices, ports, limits["shifts"], limits["placements"],
                                 split_room(template), limits.get("options"))
    found = []
    for base in plans:
        for empty in range(limits["empty"] + 1):
            variants = itertools.islice(placement.opened(base, empty), limits["openings"]) \
                if empty else [base]
            for plan in variants:
                cell = Cell(name, template, plan, devices, ports)
                found.append(((cell.sites, *order_of(plan), estimate(cell)), empty, cell))
    return sorted(found, key=lambda item: item[0])


class GivenError(ValueError):
    """A cell description's placement that does not fit the devices drawn."""


def given_cell(name, template, rows, devices, ports):
    """The cell of a description's placement, its chains doubled where the devices come
    in two fingers."""
    if not isinstance(rows, dict) or not all(isinstance(rows.get(kind), str) for kind in placement.KINDS):
        raise GivenError(f"{name}: the description's placement gives no rows of {' and '.join(placement.KINDS)}")
    try:
        plan = placement.decode(placement.folded(rows, devices), devices, ports)
    except placement.PlacementError as error:
        raise GivenError(f"{name}: the description's placement does not fit the devices: {error}") from None
    return Cell(name, template, plan, devices, ports)


def described_cells(name, template, rows, devices, ports, limits):
    """The cells of a description's placement and of its openings, up to limits["empty"]
    empty columns and limits["openings"] ways of adding each count, as (empty columns,
    cell) in order of sites, then of empty columns, then as opened lists them."""
    cell = given_cell(name, template, rows, devices, ports)
    found = [(0, cell)]
    for empty in range(1, limits["empty"] + 1):
        for plan in itertools.islice(placement.opened(cell.plan, empty), limits["openings"]):
            found.append((empty, Cell(name, template, plan, devices, ports)))
    order = sorted(range(len(found)), key=lambda index: (found[index][1].sites, found[index][0], index))
    return [found[index] for index in order]


def wired(cell, limits):
    """The drawing of a cell's placement where it wires, else None. Unreachable where
    some terminal has no path on the fixed shapes, before its conflict table is built."""
    grid = grid_of(cell, refuse=True)
    try:
        routes, _ = route(cell, grid, limits["orders"], limits["rounds"])
    except wiring.WiringError:
        return None
    drawing = draw(cell, grid, routes)
    drawing.choice = {"placement": placement.encode(cell.plan), "wiring": wiring_text(routes)}
    return drawing


def search(name, template, devices, ports, limits, described=None):
    """The drawing of the first placement or opening in the order of ranked that
    wires, which has the fewest sites of those that wire. One in which some terminal
    has no path on the fixed shapes is refused before its conflict table is built, and
    at most limits["routed"] are routed. SearchError where none of those wires.

    described is the placement that the cell's description gives. It and its openings
    are routed first, in order of sites, until one wires. Where one wires in N sites
    the ranked search routes only placements of fewer than N sites, and the
    description's drawing stands where none of those wires. Where none of them wires
    the full ranked search runs. The record's searched names which wired."""
    most = limits.get("routed")
    if isinstance(most, bool) or not isinstance(most, int) or most < 1:
        raise ValueError(f"{name}: the search's limit of routed placements is {most!r}, "
                         f"not a count of one or more")

    # The description and its openings
    fallback = None
    tried = refused = 0
    if described is not None:
        for empty, cell in described_cells(name, template, described, devices, ports, limits):
            try:
                drawing = wired(cell, limits)
            except wiring.Unreachable:
                refused += 1
                continue
            tried += 1
            if drawing is not None:
                fallback = drawing
                fallback.choice["searched"] = {"placement": "description", "empty_columns": empty}
                break
    first = {"described": tried, "described_refused": refused} if described is not None else {}

    order = ranked(name, template, devices, ports, limits)
    routed = refused = 0

    def kept():
        fallback.choice["searched"] = {**fallback.choice["searched"], "ranked": len(order), "routed": routed,
                                       "refused": refused, **first}
        return fallback

    for rank, (_, empty, cell) in enumerate(order, 1):
        if fallback is not None and cell.sites >= fallback.sites:
            return kept()
        # Grids of equal counts of columns and levels, as many placements and openings
        # of one width are, share one wiring.lattice. An opening shares nothing else
        # with its placement's grid, as an empty column moves every shape right of it
        # against the pin columns, which stay on the sites, so its boxes, claims and
        # conflicts are built again.
        try:
            grid = grid_of(cell, refuse=True)
        except wiring.Unreachable:
            refused += 1
            continue
        if routed == most:
            if fallback is not None:
                return kept()
            raise SearchError(f"{name}: the search reaches its limit of {routed} routed placements "
                              f"at rank {rank} of {len(order)}, with {refused} refused",
                              {"ranked": len(order), "routed": routed, "refused": refused, "rank": rank,
                               **first})
        routed += 1
        try:
            routes, _ = route(cell, grid, limits["orders"], limits["rounds"])
        except wiring.WiringError:
            continue
        drawing = draw(cell, grid, routes)
        drawing.choice = {"placement": placement.encode(cell.plan), "wiring": wiring_text(routes),
                          "searched": {"placement": "ranked", "ranked": len(order), "routed": routed,
                                       "refused": refused, "rank": rank, "empty_columns": empty, **first}}
        return drawing
    if fallback is not None:
        return kept()
    raise SearchError(f"{name}: none of the {len(order)} placements and openings wires, "
                      f"{routed} routed and {refused} refused",
                      {"ranked": len(order), "routed": routed, "refused": refused, "rank": None, **first})


def recorded(name, template, devices, ports, rows, text, limits, fresh=True, frame=None, described=None):
    """The drawing of a recorded placement and wiring, at the widths of frame where it
    gives them. Where an element of the wiring is unknown, meets diffusion or comes too
    near another net, as when the widths changed since, the recorded placement is wired
    again, and where that fails the drawer searches afresh if fresh is set, from the
    description's placement where described gives it."""
    plan = decoded(name, rows, devices, ports)
    cell = Cell(name, template, plan, devices, ports, frame)
    grid = grid_of(cell)
    try:
        routes = recorded_routes(cell, grid, text)
    except wiring.WiringError:
        try:
            routes, _ = route(cell, grid, limits["orders"], limits["rounds"])
        except wiring.WiringError:
            if not fresh:
                raise
            return search(name, template, devices, ports, limits, described)
    drawing = draw(cell, grid, routes)
    drawing.choice = {"placement": placement.encode(plan), "wiring": wiring_text(routes)}
    return drawing


def decoded(name, rows, devices, ports):
    """The plan of a recorded placement, refused with the cell's name."""
    try:
        return placement.decode(rows, devices, ports)
    except placement.PlacementError as error:
        raise placement.PlacementError(f"{name}: {error}") from None


def recorded_routes(cell, grid, text):
    """Element keys by net of a recorded wiring, refused where an element is unknown,
    meets diffusion or comes too near another net."""
    if not isinstance(text, dict) or set(text) != set(cell.nets()):
        raise wiring.WiringError(f"the recorded wiring names nets {sorted(text or [])}, the cell "
                                 f"has {cell.nets()}")
    routes = {}
    for net, words in text.items():
        keys = set()
        for key in str(words).split():
            if key not in grid.elements or not grid.free(key, net):
                raise wiring.WiringError(f"recorded element {key} of {net} is unknown or not free")
            keys.add(key)
            keys.update(grid.node_key(node) for node in grid.elements[key].nodes)
        routes[net] = sorted(keys)
    claims = {net: {grid.keys[i] for i in grid.neighbours(keys)} for net, keys in routes.items()}
    for net, keys in routes.items():
        for other, near in claims.items():
            hit = near & set(keys)
            if other != net and hit:
                raise wiring.WiringError(f"recorded wiring of {net} comes too near {other} at "
                                         f"{sorted(hit)[0]}")
    return routes


def reused(name, template, devices, ports, rows, text, frame):
    """A drawing wired for the widths of frame, drawn again at narrower widths without
    routing. ReuseError where a device is wider than the drawing or the wiring no
    longer holds."""
    plan = decoded(name, rows, devices, ports)
    cell = Cell(name, template, plan, devices, ports, frame)
    grid = grid_of(cell)
    try:
        routes = recorded_routes(cell, grid, text)
        drawing = draw(cell, grid, routes)
    except (wiring.WiringError, ValueError) as error:
        raise ReuseError(f"{name}: the drawing does not hold at these widths: {error}") from None
    drawing.choice = {"placement": placement.encode(plan), "wiring": dict(text)}
    drawing.frame = dict(cell.frame)
    return drawing


def tap(drawing):
    t = drawing.template
    r = t.rules
    endcap = r["M1.c1"]
    tie = r["Cnt.a"] + 2 * r["Cnt.c"]
    left, right = t.side_active, drawing.width - t.side_active
    frame(drawing, psd=False)

    # NWell tie at the top of the PMOS row
    drawing.box("Activ", left, t.pmos_top - tie, right, t.pmos_top)
    row = contacts(drawing, t.pmos_top - tie // 2, left + r["Cnt.c"], right - r["Cnt.c"],
                   vertical=False)
    drawing.metal("VDD", row[0].left - endcap, row[0].bottom, row[-1].right + endcap, t.height)

    # Substrate tie at the bottom of the NMOS row, a column of as many contacts as
    # the NWell tie has. Its pSD keeps pSD.d from a neighbour's NMOS and half of
    # pSD.b from the edge, so that two taps side by side keep pSD.b.
    inset = max(r["pSD.d"] - t.side_active, -(-r["pSD.b"] // 2))
    inset = -(-inset // t.grid) * t.grid
    column = len(row) * r["Cnt.a"] + (len(row) - 1) * r["Cnt.b"] + 2 * r["Cnt.c"]
    left, right = inset + r["pSD.c1"], drawing.width - inset - r["pSD.c1"]
    top = t.nmos_bottom + column
    drawing.box("Activ", left, t.nmos_bottom, right, top)
    drawing.box("pSD", inset, t.nmos_bottom - r["pSD.c1"], drawing.width - inset, top + r["pSD.c1"])
    centre = drawing.width // 2
    column = contacts(drawing, centre, t.nmos_bottom + r["Cnt.c"], top - r["Cnt.c"])
    half = r["Cnt.a"] // 2
    drawing.metal("VSS", centre - half, 0, centre + half, column[-1].top + endcap)


