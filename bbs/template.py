import datetime
from dataclasses import dataclass
from pathlib import Path

import yaml

from bbs import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "bbs8t.yaml"
NM_PER_UM = 1000

GDS_UNIT = 1e-6
GDS_PRECISION = 1e-9

# A fixed date keeps the GDS of an unchanged cell byte for byte the same.
GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)


def nm(value_um):
    return round(value_um * NM_PER_UM)


@dataclass(frozen=True)
class Template:
    """Every length in integer nanometres, on the kit's grid."""

    site: str
    grid: int
    site_width: int
    height: int
    track_pitch: int
    rail_half: int
    layers: dict
    rules: dict

    # Derived in derive() below.
    poly_margin: int = 0
    active_margin: int = 0
    side_active: int = 0
    side_metal: int = 0
    band: int = 0
    finger: int = 0
    nmos_max: int = 0
    pmos_max: int = 0
    nmos_bottom: int = 0
    nmos_top: int = 0
    pmos_bottom: int = 0
    pmos_top: int = 0
    well_edge: int = 0
    band_centre: int = 0
    nwell_overhang: int = 0
    psd_overhang: int = 0
    psd_rail_overhang: int = 0
    contact_pitch: int = 0
    gate_to_contact: int = 0
    gate_to_widened_contact: int = 0
    pad_width: int = 0
    pad_length: int = 0
    first_pin_track: int = 0
    last_pin_track: int = 0
    wiring_pitch: int = 0
    free_tracks: dict = None

    def micron(self, *values):
        return tuple(v / NM_PER_UM for v in values)

    def snap_down(self, value):
        return value // self.grid * self.grid

    def track_x(self, k):
        return self.site_width // 2 + k * self.site_width

    def track_y(self, j):
        return j * self.track_pitch

    def rail_space(self, rail_half=None):
        """Space from a horizontal Via1 landing on track 1 to the bottom rail."""
        rail_half = self.rail_half if rail_half is None else rail_half
        return self.track_y(1) - self.pad_width // 2 - rail_half

    def limits(self):
        return {
            "height_um": self.height / NM_PER_UM,
            "site_um": f"{self.site_width / NM_PER_UM} x {self.height / NM_PER_UM}",
            "rail_width_um": 2 * self.rail_half / NM_PER_UM,
            "one_finger_width_um": self.finger / NM_PER_UM,
            "least_width_um": self.rules["Act.a"] / NM_PER_UM,
            "nmos_max_um": self.nmos_max / NM_PER_UM,
            "pmos_max_um": self.pmos_max / NM_PER_UM,
            "band_um": f"{self.nmos_top / NM_PER_UM} to {self.pmos_bottom / NM_PER_UM}",
            "well_edge_um": self.well_edge / NM_PER_UM,
            "nwell_overhang_um": self.nwell_overhang / NM_PER_UM,
            "psd_overhang_um": self.psd_overhang / NM_PER_UM,
            "psd_past_vdd_edge_um": self.psd_rail_overhang / NM_PER_UM,
            "poly_end_margin_um": self.poly_margin / NM_PER_UM,
            "active_end_margin_um": self.active_margin / NM_PER_UM,
            "gate_to_contact_um": self.gate_to_contact / NM_PER_UM,
            "gate_to_widened_contact_um": self.gate_to_widened_contact / NM_PER_UM,
            "pin_tracks_y_um": [self.track_y(j) / NM_PER_UM
                                for j in range(self.first_pin_track, self.last_pin_track + 1)],
            "pin_tracks_x_um": f"{self.track_x(0) / NM_PER_UM} + {self.site_width / NM_PER_UM} k",
            "rail_to_track1_landing_um": self.rail_space() / NM_PER_UM,
        }


def corner_overhang(side, width, grid):
    """The least overhang past a rail edge, on the grid, for which two cells of the
    rows on either side of the rail, meeting at one corner with side overhang at their
    sides, keep width across the neck between their inner corners."""
    least = 0
    while 4 * (side * side + least * least) < width * width:
        least += grid
    return least


def derive(policy, table):
    r = {name: nm(table[name]) for name in table.entries}
    grid = nm(table.grid)
    pitch = nm(policy["track_pitch"])
    height = policy["tracks"] * pitch
    site_width = nm(policy["site_width"])
    for name in ("rail_width", "site_width", "track_pitch"):
        if nm(policy[name]) % (2 * grid):
            raise ValueError(f"template {name} {policy[name]} um does not halve onto the "
                             f"{table.grid} um grid")
    rail_half = nm(policy["rail_width"]) // 2
    wiring_pitch = nm(policy["wiring_pitch"])
    if wiring_pitch % grid or pitch % wiring_pitch:
        raise ValueError(f"template wiring_pitch {policy['wiring_pitch']} um does not divide "
                         f"the track pitch on the {table.grid} um grid")

    # Poly ends keep half of Gat.b from the edge, so poly of the next row is at Gat.b.
    poly_margin = r["Gat.b"] // 2
    active_margin = poly_margin + r["Gat.c"]

    band = max(r["NW.c"] + r["NW.d"],
               r["pSD.i"] + r["pSD.j"],
               2 * r["Cnt.e"] + r["Cnt.a"])
    finger = height - 2 * active_margin - band
    nmos_max = round(finger * policy["nmos_share"] / grid) * grid
    pmos_max = finger - nmos_max
    nmos_bottom = active_margin
    nmos_top = nmos_bottom + nmos_max
    pmos_top = height - active_margin
    pmos_bottom = pmos_top - pmos_max
    well_edge = pmos_bottom - r["NW.c"]

    side_active = r["Act.b"] // 2
    side_metal = r["M1.b"] // 2
    psd_overhang = r["pSD.c"] - side_active
    psd_rail_overhang = corner_overhang(psd_overhang, r["pSD.a"], grid)

    # A flipped neighbour's pSD reaches past the VDD edge into the tap's NWell tie,
    # whose contacts lie Cnt.c inside its diffusion.
    psd_end = height - psd_rail_overhang
    if psd_end - pmos_top < r["pSD.d1"] or psd_end - (pmos_top - r["Cnt.c"]) < r["Cnt.g1"]:
        raise ValueError(f"pSD {psd_rail_overhang / NM_PER_UM} um past the VDD edge comes nearer "
                         f"the tap's NWell tie than pSD.d1 or Cnt.g1")

    # Via1 landing in Metal1, long side across the rail direction.
    pad_width = r["V1.a"] + 2 * r["V1.c"]
    pad_length = r["V1.a"] + 2 * r["V1.c1"]
    rail_keep = rail_half + r["M1.b"] + pad_length // 2
    first_pin_track = -(-rail_keep // pitch)
    last_pin_track = (height - rail_keep) // pitch

    return Template(
        site=policy["site"], grid=grid, site_width=site_width, height=height,
        track_pitch=pitch, rail_half=rail_half, layers=policy["layers"], rules=r,
        poly_margin=poly_margin, active_margin=active_margin,
        side_active=side_active, side_metal=side_metal, band=band, finger=finger,
        nmos_max=nmos_max, pmos_max=pmos_max, nmos_bottom=nmos_bottom,
        nmos_top=nmos_top, pmos_bottom=pmos_bottom, pmos_top=pmos_top,
        well_edge=well_edge, band_centre=well_edge,
        # Half a site, so that a one-site gap in a row closes.
        nwell_overhang=site_width // 2,
        psd_overhang=psd_overhang, psd_rail_overhang=psd_rail_overhang,
        contact_pitch=r["Cnt.a"] + r["Cnt.b"],
        gate_to_contact=r["Cnt.f"] + (r["Cnt.a"] + r["Gat.a"]) // 2,
        # Widened diffusion beside a gate is field Activ facing the gate's poly.
        gate_to_widened_contact=max(r["Cnt.f"], r["Gat.d"] + r["Cnt.c"]) + (r["Cnt.a"] + r["Gat.a"]) // 2,
        pad_width=pad_width, pad_length=pad_length,
        first_pin_track=first_pin_track, last_pin_track=last_pin_track,
        wiring_pitch=wiring_pitch, free_tracks=dict(policy["free_tracks"]),
    )


def load(path=TEMPLATE, table=None):
    policy = yaml.safe_load(Path(path).read_text())
    return derive(policy, table or rule_table.load())
