import copy
import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from bbs import rules, template

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load()
PLAN = template.load(table=TABLE)
COUNTS = ("grid", "first_pin_track", "last_pin_track")


def derived(**changes):
    policy = yaml.safe_load(template.TEMPLATE.read_text())
    policy.update(changes)
    return template.derive(policy, TABLE)


def raised(name, step):
    table = copy.deepcopy(TABLE)
    table.entries[name]["value"] = round(table[name] + step, 3)
    return table


def rail_spaces(t):
    """Space of a horizontal Via1 landing on track 1 to the bottom rail, and on 7 to the top."""
    pad_half = t.pad_width // 2
    bottom = t.track_y(1) - pad_half - t.rail_half
    top = (t.height - t.rail_half) - (t.track_y(7) + pad_half)
    return bottom, top


def band_floors(t):
    r = t.rules
    return [r["NW.c"] + r["NW.d"], r["pSD.i"] + r["pSD.j"], 2 * r["Cnt.e"] + r["Cnt.a"]]


def off_grid(t):
    lengths = {f.name: getattr(t, f.name) for f in dataclasses.fields(t)
               if isinstance(getattr(t, f.name), int) and f.name not in COUNTS}
    lengths |= {f"track_x({k})": t.track_x(k) for k in range(2)}
    lengths |= {f"track_y({j})": t.track_y(j) for j in range(8)}
    lengths |= {"rail_space": t.rail_space(), "pad_width / 2": t.pad_width // 2,
                "pad_length / 2": t.pad_length // 2}
    return sorted(name for name, value in lengths.items() if value % t.grid)


@pytest.mark.parametrize("width, keeps", [(0.26, True), (0.27, True), (0.28, False)])
def test_via1_landing_keeps_m1b_from_the_rails(width, keeps):
    t = PLAN if width == 0.26 else derived(rail_width=width)
    bottom, top = rail_spaces(t)
    assert bottom == top == t.rail_space()
    assert (bottom >= t.rules["M1.b"]) is keeps


def test_band():
    assert PLAN.band == PLAN.pmos_bottom - PLAN.nmos_top
    assert all(PLAN.band >= floor for floor in band_floors(PLAN))
    assert PLAN.nmos_max + PLAN.pmos_max == PLAN.finger == 2200

    narrower = dataclasses.replace(PLAN, nmos_top=PLAN.nmos_top + PLAN.grid)
    assert narrower.pmos_bottom - narrower.nmos_top < max(band_floors(PLAN))


@pytest.mark.parametrize("name, step", [("NW.d", 0.005), ("pSD.j", 0.025), ("Cnt.e", 0.095)])
def test_band_follows_each_rule(name, step):
    t = template.derive(yaml.safe_load(template.TEMPLATE.read_text()), raised(name, step))
    assert t.pmos_bottom - t.nmos_top == t.band == max(band_floors(t)) > PLAN.band


def test_one_site_gap_closes():
    assert 2 * PLAN.nwell_overhang >= PLAN.site_width
    short = dataclasses.replace(PLAN, nwell_overhang=PLAN.nwell_overhang - PLAN.grid)
    assert 2 * short.nwell_overhang < short.site_width


def test_lengths_on_the_grid():
    assert off_grid(PLAN) == []



@pytest.mark.parametrize("name, value", [("rail_width", 0.265), ("site_width", 0.485),
                                         ("track_pitch", 0.415)])
def test_policy_off_the_half_grid_is_refused(name, value):
    with pytest.raises(ValueError, match=f"template {name} {value} um does not halve"):
        derived(**{name: value})


def test_command_prints_the_limits():
    run = subprocess.run([sys.executable, "-m", "bbs", "template"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(None, 1) for line in run.stdout.splitlines())
    assert printed == {key: str(value) for key, value in PLAN.limits().items()}


def corner_neck(t, overhang):
    """Width of the pSD neck between two cells that meet at one corner across a VDD rail."""
    return 2 * (t.psd_overhang ** 2 + overhang ** 2) ** 0.5


def test_psd_past_the_vdd_edge_is_the_least_that_keeps_psd_a():
    assert PLAN.psd_rail_overhang == 140
    assert corner_neck(PLAN, PLAN.psd_rail_overhang) >= PLAN.rules["pSD.a"]
    assert corner_neck(PLAN, PLAN.psd_rail_overhang - PLAN.grid) < PLAN.rules["pSD.a"]


@pytest.mark.parametrize("width, overhang", [(0.31, 140), (0.317, 140), (0.318, 145)])
def test_psd_past_the_vdd_edge_follows_psd_a(width, overhang):
    t = template.derive(yaml.safe_load(template.TEMPLATE.read_text()), raised("pSD.a", width - TABLE["pSD.a"]))
    assert t.psd_rail_overhang == overhang


@pytest.mark.parametrize("width, keeps", [(0.5, True), (0.505, False)])
def test_psd_past_the_vdd_edge_keeps_psd_d1_from_the_tap_tie(width, keeps):
    table = raised("pSD.a", width - TABLE["pSD.a"])
    policy = yaml.safe_load(template.TEMPLATE.read_text())
    if keeps:
        t = template.derive(policy, table)
        assert t.height - t.psd_rail_overhang - t.pmos_top >= t.rules["pSD.d1"]
    else:
        with pytest.raises(ValueError, match="nearer the tap's NWell tie than pSD.d1 or Cnt.g1"):
            template.derive(policy, table)


@pytest.mark.parametrize("space, keeps", [(0.2, True), (0.205, False)])
def test_psd_past_the_vdd_edge_keeps_cnt_g1_from_the_tap_contacts(space, keeps):
    table = raised("Cnt.g1", space - TABLE["Cnt.g1"])
    policy = yaml.safe_load(template.TEMPLATE.read_text())
    if keeps:
        assert template.derive(policy, table).psd_rail_overhang == 140
    else:
        with pytest.raises(ValueError, match="nearer the tap's NWell tie than pSD.d1 or Cnt.g1"):
            template.derive(policy, table)
