from dataclasses import dataclass, field
from typing import NamedTuple

import gdstk

from bbs import placement
from bbs.template import GDS_PRECISION, GDS_TIMESTAMP, GDS_UNIT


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
                    width + t.psd_overhang, height + t.psd_overhang)
    drawing.box("prBoundary", 0, 0, width, height)


def contacts(drawing, centre, low, high, vertical=True):
    """Contacts at the least pitch, centred in [low, high] along the column."""
    t = drawing.template
    size, space = t.rules["Cnt.a"], t.rules["Cnt.b"]
    count = (high - low + space) // t.contact_pitch
    if count < 1:
        raise ValueError(f"{drawing.name}: no room for a contact in {low}..{high}")
    span = count * size + (count - 1) * space
    start = t.snap_down(low + (high - low - span) // 2)
    placed = []
    for index in range(count):
        a = start + index * t.contact_pitch
        b = a + size
        c0, c1 = centre - size // 2, centre + size // 2
        box = Box(c0, a, c1, b) if vertical else Box(a, c0, b, c1)
        drawing.box("Cont", *box)
        placed.append(box)
    return placed


def diffusion(drawing, kind, width):
    """Bottom and top of a device's diffusion, held to its rail's edge of the row."""
    t = drawing.template
    least, most = t.rules["Act.a"], t.nmos_max if kind == "nmos" else t.pmos_max
    said = f"{drawing.name}: {kind} width {t.micron(width)[0]} um is"
    if width % t.grid:
        raise ValueError(f"{said} off the {t.micron(t.grid)[0]} um grid")
    if width < least:
        raise ValueError(f"{said} under Act.a ({t.micron(least)[0]} um)")
    if width > most:
        raise ValueError(f"{said} over the {kind} row's one-finger maximum of "
                         f"{t.micron(most)[0]} um")
    if kind == "nmos":
        return t.nmos_bottom, t.nmos_bottom + width
    return t.pmos_top - width, t.pmos_top


def row(template, kind):
    if kind == "nmos":
        return template.nmos_bottom, template.nmos_top
    return template.pmos_bottom, template.pmos_top


class Span(NamedTuple):
    low: int
    high: int
    widened: tuple = None


def contact_span(drawing, kind, device, low, high):
    """Where a column of contacts sits on a device's diffusion, given the window that
    the column's Metal1 allows. Where the diffusion is too narrow for a contact, one
    contact sits in the window and the diffusion widens under it, inside the row."""
    t = drawing.template
    r = t.rules
    enclosure, size = r["Cnt.c"], r["Cnt.a"]
    bottom, top = row(t, kind)
    low, high = max(low, bottom + enclosure), min(high, top - enclosure)
    on_device = Span(max(low, device[0] + enclosure), min(high, device[1] - enclosure))
    if on_device.high - on_device.low >= size:
        return on_device
    if high - low < size:
        raise ValueError(f"{drawing.name}: no room for a {kind} contact in {low}..{high}")

    # One contact nearest the middle of the device
    middle = (device[0] + device[1] - size) // 2
    start = t.snap_down(min(max(middle, low), high - size))
    widened = start - enclosure, start + size + enclosure
    if widened[0] >= device[1] or widened[1] <= device[0]:
        raise ValueError(f"{drawing.name}: widened {kind} diffusion does not meet its device")
    return Span(start, start + size, widened)


def gate_space(template, *spans):
    """Centre spacing of a gate and a contact column, wider where any row widens."""
    if any(span.widened for span in spans):
        return template.gate_to_widened_contact
    return template.gate_to_contact


def column(drawing, centre, span):
    """Contacts of one column, and the widened diffusion under them where needed."""
    r = drawing.template.rules
    if span.widened:
        reach = r["Cnt.a"] // 2 + r["Cnt.c"]
        drawing.box("Activ", centre - reach, span.widened[0], centre + reach, span.widened[1])
    return contacts(drawing, centre, span.low, span.high)


def inverter(drawing, nmos_width, pmos_width):
    t = drawing.template
    r = t.rules
    half = r["Cnt.a"] // 2
    endcap = r["M1.c1"]
    frame(drawing)

    # Contact windows. Drains keep M1.b from the rails, sources the input in the band.
    nmos = diffusion(drawing, "nmos", nmos_width)
    pmos = diffusion(drawing, "pmos", pmos_width)
    keep = t.rail_half + r["M1.b"] + endcap
    band_keep = half + r["M1.b"] + endcap
    nmos_source = contact_span(drawing, "nmos", nmos, t.nmos_bottom, t.band_centre - band_keep)
    nmos_drain = contact_span(drawing, "nmos", nmos, keep, t.nmos_top)
    pmos_source = contact_span(drawing, "pmos", pmos, t.band_centre + band_keep, t.pmos_top)
    pmos_drain = contact_span(drawing, "pmos", pmos, t.pmos_bottom, t.height - keep)

    # Columns from the right edge: drain, gate, source.
    drain = drawing.width - t.side_active - r["Cnt.c"] - half
    gate = drain - gate_space(t, nmos_drain, pmos_drain)
    source = gate - gate_space(t, nmos_source, pmos_source)
    left = source - half - r["Cnt.c"]
    right = drain + half + r["Cnt.c"]
    input_x = t.track_x(0)
    output_x = t.track_x(drawing.sites - 1)

    # Diffusion
    drawing.box("Activ", left, nmos[0], right, nmos[1])
    drawing.box("Activ", left, pmos[0], right, pmos[1])

    # Gate and its contact in the band
    gate_half = r["Gat.a"] // 2
    drawing.box("GatPoly", gate - gate_half, t.poly_margin,
                gate + gate_half, t.height - t.poly_margin)
    pad = half + r["Cnt.d"]
    drawing.box("GatPoly", source - pad, t.band_centre - pad, gate + gate_half, t.band_centre + pad)
    contacts(drawing, t.band_centre, source - half, source + half, vertical=False)

    # Source and drain contacts
    nmos_source = column(drawing, source, nmos_source)
    nmos_drain = column(drawing, drain, nmos_drain)
    pmos_source = column(drawing, source, pmos_source)
    pmos_drain = column(drawing, drain, pmos_drain)

    # Rails to sources
    drawing.metal("VSS", source - half, 0, source + half, nmos_source[-1].top + endcap)
    drawing.metal("VDD", source - half, pmos_source[0].bottom - endcap, source + half, t.height)

    # Output bar over both drains and the right pin track
    drawing.metal("Y", min(drain - half, output_x - t.pad_width // 2), nmos_drain[0].bottom - endcap,
                  max(drain + half, output_x + t.pad_width // 2), pmos_drain[-1].top + endcap)

    # Input bar on the left pin track, joined to the gate contact
    drawing.metal("A", input_x - t.pad_width // 2,
                  t.track_y(t.first_pin_track) - t.pad_length // 2,
                  input_x + t.pad_width // 2,
                  t.track_y(t.last_pin_track) + t.pad_length // 2)
    drawing.metal("A", input_x - t.pad_width // 2, t.band_centre - half,
                  source + half + endcap, t.band_centre + half)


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


def level_heights(template):
    """Bottom and top of each Metal1 level of the band, from the NMOS row up."""
    t = template
    r = t.rules
    pads = (t.band_centre - r["Cnt.a"] // 2 - r["M1.c1"], t.band_centre + r["Cnt.a"] // 2 + r["M1.c1"])
    low = (pads[0] - r["M1.b"] - r["M1.a"], pads[0] - r["M1.b"])
    high = (pads[1] + r["M1.b"], pads[1] + r["M1.b"] + r["M1.a"])
    top = (high[1] + r["M1.b"], high[1] + r["M1.b"] + r["M1.a"])
    return {placement.LOW: low, placement.PADS: pads, placement.HIGH: high, placement.TOP: top}


def poly_heights(template):
    """Bottom and top of the low and high poly tracks of the band, each Gat.d from its
    row. A pad in the band covers part of both."""
    t = template
    r = t.rules
    low = (t.nmos_top + r["Gat.d"], t.nmos_top + r["Gat.d"] + r["Gat.a"])
    high = (t.pmos_bottom - r["Gat.d"] - r["Gat.a"], t.pmos_bottom - r["Gat.d"])
    pad = (r["Cnt.a"] + 2 * r["Cnt.d"]) // 2
    if high[0] - low[1] < r["Gat.b"]:
        raise ValueError("the band holds no two poly tracks at Gat.b")
    if t.band_centre - pad > low[1] or t.band_centre + pad < high[0]:
        raise ValueError("a pad in the band does not meet both poly tracks")
    return {placement.POLY_LOW: low, placement.POLY_HIGH: high}


def pad_offset(template):
    """How far a pad moves off its gate: its poly then keeps Gat.b from the next gate
    at the least gate pitch, and its Metal1 keeps M1.b from a wire on the contact
    column beside it."""
    r = template.rules
    pitch = 2 * template.gate_to_contact
    offset = pitch - r["Gat.a"] // 2 - r["Gat.b"] - (r["Cnt.a"] + 2 * r["Cnt.d"]) // 2
    if template.gate_to_contact + offset - r["Cnt.a"] // 2 - r["M1.a"] // 2 < r["M1.b"]:
        raise ValueError("a pad moved off its gate comes too near the wire beside it")
    return offset


class Rows:
    """Device widths and contact columns of a placed plan, per row."""

    def __init__(self, drawing, plan, widths):
        self.drawing, self.plan, self.widths = drawing, plan, widths
        t = drawing.template
        r = t.rules
        heights = level_heights(t)
        self.ceiling = {"nmos": heights[placement.LOW][0] - r["M1.b"] - r["M1.c1"],
                        "pmos": heights[placement.TOP][1] + r["M1.b"] + r["M1.c1"]}

    def gate_width(self, kind, slot):
        token = self.plan.row(kind).slots[slot]
        if not isinstance(token, placement.Gate):
            return None
        return self.widths[token.device]

    def extent(self, kind, slot):
        """Height of the diffusion under a contact column, from the rail side. Where
        the devices beside it leave no room for a contact in the column's window, the
        diffusion grows under one contact at the window's edge nearest the rail."""
        r = self.drawing.template.rules
        token = self.plan.row(kind).slots[slot]
        if not isinstance(token, placement.Node) or token.role == "inner":
            return None
        sides = [self.gate_width(kind, s) for s in (slot - 1, slot + 1)
                 if 0 <= s < self.plan.slots]
        extent = max(w for w in sides if w is not None)
        low, high = self.window(kind, extent, token.role)
        if high - low >= r["Cnt.a"]:
            return extent
        edge, _ = self.window(kind, self.drawing.template.finger, token.role)
        if kind == "nmos":
            return edge + r["Cnt.a"] + r["Cnt.c"] - self.drawing.template.nmos_bottom
        _, edge = self.window(kind, self.drawing.template.finger, token.role)
        return self.drawing.template.pmos_top - (edge - r["Cnt.a"] - r["Cnt.c"])

    def window(self, kind, extent, role):
        """Where contacts may sit on a column of this extent. An output column keeps
        its Metal1 M1.b from the rail, and every column keeps clear of the band's
        lowest or highest Metal1 level."""
        t = self.drawing.template
        r = t.rules
        enclosure = r["Cnt.c"]
        keep = t.rail_half + r["M1.b"] + r["M1.c1"] if role == "out" else 0
        if kind == "nmos":
            return (max(t.nmos_bottom + enclosure, keep),
                    min(t.nmos_bottom + extent - enclosure, self.ceiling["nmos"]))
        return (max(t.pmos_top - extent + enclosure, self.ceiling["pmos"]),
                min(t.pmos_top - enclosure, t.height - keep))

    def span(self, kind, extent):
        t = self.drawing.template
        if kind == "nmos":
            return t.nmos_bottom, t.nmos_bottom + extent
        return t.pmos_top - extent, t.pmos_top


def slot_positions(rows):
    """Centre of every slot. A contact column stands further from a gate whose
    device is narrower than the column's diffusion, because of Gat.d."""
    plan = rows.plan
    t = rows.drawing.template
    r = t.rules
    left = max(r["Cnt.a"] // 2 + r["Cnt.c"] + t.side_active, r["M1.a"] // 2 + t.side_metal)
    positions = [left]
    for slot in range(1, plan.slots):
        contact, gate = (slot - 1, slot) if slot % 2 else (slot, slot - 1)
        gap = t.gate_to_contact
        for kind in placement.KINDS:
            extent = rows.extent(kind, contact)
            width = rows.gate_width(kind, gate)
            if extent is not None and width is not None and extent > width:
                gap = t.gate_to_widened_contact
        positions.append(positions[-1] + gap)
    return positions


def sites_needed(template, plan, widths):
    """Sites that a placed plan takes at these finger widths."""
    r = template.rules
    x = slot_positions(Rows(Drawing("measure", template, 0), plan, widths))
    right = x[-1] + max(r["Cnt.a"] // 2 + r["Cnt.c"] + template.side_active,
                        r["M1.a"] // 2 + template.side_metal)
    return -(-right // template.site_width)


def branch(drawing, plan, widths, ports):
    """Draw a placed and wired plan. widths gives each device's finger width in nm by
    (stage, kind, chain, position), and ports the nets that carry pins."""
    t = drawing.template
    r = t.rules
    rows = Rows(drawing, plan, widths)
    x = slot_positions(rows)
    need = sites_needed(t, plan, widths)
    if need != drawing.sites:
        raise ValueError(f"{drawing.name}: the drawing needs {need} sites, its record says "
                         f"{drawing.sites}")
    frame(drawing)
    half = r["Cnt.a"] // 2
    endcap = r["M1.c1"]
    wire = r["M1.a"] // 2
    gate_half = r["Gat.a"] // 2
    pad_half = half + r["Cnt.d"]
    offset = pad_offset(t)
    heights = level_heights(t)

    shapes = {}

    def metal(net, x0, y0, x1, y1):
        shapes.setdefault(net, []).append(Box(x0, y0, x1, y1))
        if net in ports:
            drawing.metal(net, x0, y0, x1, y1)
        else:
            drawing.box("Metal1", x0, y0, x1, y1)

    # Diffusion, contacts and their Metal1 in each row
    reach = half + r["Cnt.c"]
    extension = gate_half + r["Act.c"]
    for kind in placement.KINDS:
        slots = plan.row(kind).slots
        for slot, token in enumerate(slots):
            if isinstance(token, placement.Gate):
                low, high = diffusion(drawing, kind, widths[token.device])
                drawing.box("Activ", x[slot] - extension, low, x[slot] + extension, high)
            elif token == "diffusion":
                sides = []
                for step in (-1, 1):
                    s = slot + step
                    while not isinstance(slots[s], placement.Gate):
                        s += step
                    sides.append(widths[slots[s].device])
                low, high = rows.span(kind, min(sides))
                drawing.box("Activ", x[slot - 1], low, x[slot + 1], high)
            elif isinstance(token, placement.Node) and token.role != "inner":
                extent = rows.extent(kind, slot)
                low, high = rows.span(kind, extent)
                drawing.box("Activ", x[slot] - reach, low, x[slot] + reach, high)
                placed = contacts(drawing, x[slot], *rows.window(kind, extent, token.role))
                bottom, top = placed[0].bottom - endcap, placed[-1].top + endcap
                if token.role == "rail":
                    bottom, top = (0, top) if kind == "nmos" else (bottom, t.height)
                elif kind == "nmos":
                    top = heights[placement.LOW][1]
                else:
                    bottom = heights[placement.TOP][0]
                metal(token.net, x[slot] - half, bottom, x[slot] + half, top)

    # Gate poly, from the rows to the band
    tracks = poly_heights(t)
    low, high = placement.POLY
    for slot in range(1, plan.slots, 2):
        lower = isinstance(plan.nmos.slots[slot], placement.Gate)
        upper = isinstance(plan.pmos.slots[slot], placement.Gate)
        if not (lower or upper):
            continue
        bottom = t.poly_margin if lower else tracks[high][0]
        top = t.height - t.poly_margin if upper else tracks[low][1]
        drawing.box("GatPoly", x[slot] - gate_half, bottom, x[slot] + gate_half, top)

    # Poly tracks of the band, and risers between them
    centre = {slot: x[slot] + side * offset for slot, (_, side) in plan.pads.items()}
    for level in placement.POLY:
        for start, end, net in runs(plan.metal[level]):
            if end > start:
                drawing.box("GatPoly", x[start] - gate_half, tracks[level][0],
                            x[end] + gate_half, tracks[level][1])
    for slot in range(plan.slots):
        net = plan.metal[low][slot]
        if net is not None and plan.metal[high][slot] == net:
            drawing.box("GatPoly", x[slot] - gate_half, tracks[low][0],
                        x[slot] + gate_half, tracks[high][1])
    for slot, (net, side) in sorted(plan.pads.items()):
        middle = centre[slot]
        drawing.box("GatPoly", middle - pad_half, t.band_centre - pad_half,
                    middle + pad_half, t.band_centre + pad_half)
        contacts(drawing, t.band_centre, middle - half, middle + half, vertical=False)

    # Poly of one net in neighbouring slots closes up, so that no notch stays between.
    def upright(slot):
        """The net and the box of a slot's poly that crosses the band's middle."""
        if slot in plan.pads:
            net = plan.pads[slot][0]
            return net, Box(centre[slot] - pad_half, t.band_centre - pad_half,
                            centre[slot] + pad_half, t.band_centre + pad_half)
        net = plan.metal[low][slot]
        if net is not None and plan.metal[high][slot] == net:
            return net, Box(x[slot] - gate_half, tracks[low][0], x[slot] + gate_half, tracks[high][1])
        return None, None

    for slot in range(plan.slots - 1):
        (net, left), (other, right) = upright(slot), upright(slot + 1)
        if net is None or net != other:
            continue
        bottom, top = max(left.bottom, right.bottom), min(left.top, right.top)
        if left.right < right.left and bottom < top:
            drawing.box("GatPoly", left.right, bottom, right.left, top)

    # Metal1 of the band
    def at(slot, net):
        return centre[slot] if slot in centre and plan.pads[slot][0] == net else x[slot]

    for level in placement.METAL:
        bottom, top = heights[level]
        for start, end, net in runs(plan.metal[level]):
            left = min(at(s, net) for s in range(start, end + 1))
            right = max(at(s, net) for s in range(start, end + 1))
            metal(net, left - wire, bottom, right + wire, top)
    for lower, upper in zip(placement.METAL, placement.METAL[1:]):
        for slot in range(plan.slots):
            net = plan.metal[lower][slot]
            if net is not None and plan.metal[upper][slot] == net:
                metal(net, at(slot, net) - wire, heights[lower][0],
                      at(slot, net) + wire, heights[upper][1])

    # A Via1 landing on a pin track for every signal pin
    shapes["VSS"] = shapes.get("VSS", []) + [Box(0, -t.rail_half, drawing.width, t.rail_half)]
    shapes["VDD"] = shapes.get("VDD", []) + [Box(0, t.height - t.rail_half, drawing.width,
                                                 t.height + t.rail_half)]
    for net in sorted(ports - {"VDD", "VSS"}):
        box = landing(drawing, net, shapes)
        if box is None:
            raise ValueError(f"{drawing.name}: pin {net} has no room for a Via1 landing "
                             f"on a pin track")
        metal(net, *box)


def landing(drawing, net, shapes):
    """A Via1 landing centred where a pin track of the template crosses a pin column,
    on the net's Metal1 and M1.b from every other net's, or None. Landings that the
    net's Metal1 covers come first, then the nearest to it."""
    t = drawing.template
    r = t.rules
    own = shapes.get(net, [])
    others = [box for other, boxes in shapes.items() if other != net for box in boxes]
    margin = t.side_metal
    found = []
    for k in range(drawing.sites):
        x = t.track_x(k)
        for j in range(t.first_pin_track, t.last_pin_track + 1):
            y = t.track_y(j)
            for half_x, half_y in ((t.pad_width // 2, t.pad_length // 2),
                                   (t.pad_length // 2, t.pad_width // 2)):
                box = Box(x - half_x, y - half_y, x + half_x, y + half_y)
                if box.left < margin or box.right > drawing.width - margin:
                    continue
                if any(near(box, other, r["M1.b"]) for other in others):
                    continue
                touching = [b for b in own if near(box, b, 0)]
                # A gap to the net's own Metal1 under M1.b is a notch.
                if not touching or any(near(box, b, r["M1.b"]) and not near(box, b, 0) for b in own):
                    continue
                covered = any(b.left <= box.left and b.right >= box.right and
                              b.bottom <= box.bottom and b.top >= box.top for b in own)
                found.append(((not covered, k, j), box))
    return min(found)[-1] if found else None


def near(a, b, space):
    """Whether two boxes come closer than space, or touch when space is 0."""
    gap_x = max(b.left - a.right, a.left - b.right)
    gap_y = max(b.bottom - a.top, a.bottom - b.top)
    if space == 0:
        return gap_x <= 0 and gap_y <= 0
    return gap_x < space and gap_y < space


def runs(cells):
    """(first, last, net) of every run of one net in a row of cells."""
    found = []
    for slot, net in enumerate(cells):
        if net is None:
            continue
        if found and found[-1][2] == net and found[-1][1] == slot - 1:
            found[-1] = (found[-1][0], slot, net)
        else:
            found.append((slot, slot, net))
    return found
