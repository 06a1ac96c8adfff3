from dataclasses import dataclass, field
from typing import NamedTuple

import gdstk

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
