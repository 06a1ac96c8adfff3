"""Drawings wired for one set of widths and drawn again at narrower ones."""

import copy
from decimal import Decimal
from pathlib import Path

import pytest
import yaml

from bbs import build, layout, logic, placement, rules, sizing, sweep, template, views

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLAN = template.load(table=rules.load())
LEAST = PLAN.rules["Act.a"]


def inverter_record(nmos, pmos, wired=None):
    """bbs_inv_1's record at these widths in um, its drawing first wired again at its
    own widths, or at wired where given."""
    cell = build.description("bbs_inv_1")
    record = copy.deepcopy(build.sizing_record("bbs_inv_1"))
    own = build.draw_sized(cell, dict(record, sites=None), PLAN)
    record["placement"], record["wiring"] = own.choice["placement"], own.choice["wiring"]
    for device, width, frame in zip(record["devices"], (nmos, pmos), wired or (None, None)):
        device["wired"] = frame if frame is not None else device.get("wired", device["width"])
        device["width"] = width
    return cell, dict(record, sites=None)


def reused(cell, record):
    devices = placement.transistors(views.devices(cell, record))
    return layout.reused(cell["name"], PLAN, devices, build.ports(cell), record["placement"],
                         record["wiring"], build.frame_of(cell, record))


def test_a_drawing_holds_at_narrower_widths():
    cell, record = inverter_record(0.15, 0.15)
    drawing = reused(cell, record)
    wide = reused(*inverter_record(0.75, 1.125))
    assert drawing.sites == wide.sites
    # Metal1 and poly stay where the wiring found them, and only diffusion and contacts
    # follow the widths.
    for layer in ("Metal1", "GatPoly"):
        assert sorted(box for name, box in drawing.boxes if name == layer) == \
            sorted(box for name, box in wide.boxes if name == layer)
    contacts = [box for name, box in drawing.boxes if name == "Cont"]
    assert set(contacts) < {box for name, box in wide.boxes if name == "Cont"}


@pytest.mark.parametrize("widths", [(0.755, 1.125), (0.75, 1.13)])
def test_one_grid_step_wider_is_refused(widths):
    cell, record = inverter_record(*widths, wired=(0.75, 1.125))
    with pytest.raises(layout.ReuseError, match="wider than the drawing"):
        reused(cell, record)


def test_a_wider_record_goes_to_the_search(monkeypatch):
    cell, record = inverter_record(0.755, 1.125, wired=(0.75, 1.125))
    searched = []

    def search(name, template, devices, ports, limits, rows=None):
        searched.append({device.name: device.width for device in devices})
        raise layout.wiring.WiringError("stopped by the test")

    monkeypatch.setattr(layout, "search", search)
    with pytest.raises(ValueError, match="stopped by the test"):
        build.draw_sized(cell, record, PLAN)
    assert searched == [{"N0": 755, "P0": 1125}]


def test_a_record_without_wired_widths_draws_at_its_own():
    cell = build.description("bbs_inv_1")
    record = build.sizing_record("bbs_inv_1")
    for device in record["devices"]:
        device.pop("wired", None)
        device["width"] = 0.5
    assert build.frame_of(cell, record) == {"N0": 500, "P0": 500}
    cell, record = inverter_record(0.15, 0.15, wired=(0.75, 1.125))
    assert build.frame_of(cell, record) == {"N0": 750, "P0": 1125}


@pytest.mark.parametrize("upward", [True, False])
def test_a_shorter_column_keeps_a_subset_of_contacts(upward):
    pitch = PLAN.contact_pitch
    long = layout.anchored_contacts(PLAN, 500, 1000, 1000 + 4 * pitch, upward)
    short = layout.anchored_contacts(PLAN, 500, 1000, 1000 + 2 * pitch, upward) if upward else \
        layout.anchored_contacts(PLAN, 500, 1000 + 2 * pitch, 1000 + 4 * pitch, upward)
    assert len(long) == 4 and len(short) == 2
    assert set(short) < set(long)
    assert (short[0] == long[0]) if upward else (short[-1] == long[-1])


def test_a_column_with_no_room_is_refused():
    with pytest.raises(ValueError, match="no room for a contact"):
        layout.anchored_contacts(PLAN, 500, 1000, 1000 + PLAN.rules["Cnt.a"] - PLAN.grid, True)


def test_columns_do_not_move_with_the_widths():
    devices = placement.transistors(views.devices(*inverter_record(0.75, 1.125)))
    narrow = [placement.Transistor(d.name, d.kind, d.gate, d.drain, d.source, LEAST) for d in devices]
    plan = placement.decode(build.sizing_record("bbs_inv_1")["placement"], devices, {"A", "Y", "VDD", "VSS"})
    wide = layout.Cell("bbs_inv_1", PLAN, plan, devices, {"A", "Y", "VDD", "VSS"})
    least = layout.Cell("bbs_inv_1", PLAN, plan, narrow, {"A", "Y", "VDD", "VSS"})
    assert wide.x == least.x and wide.sites == least.sites


def test_a_drawing_without_a_device_is_refused():
    devices = placement.transistors(views.devices(*inverter_record(0.75, 1.125)))
    plan = placement.decode(build.sizing_record("bbs_inv_1")["placement"], devices, {"A", "Y", "VDD", "VSS"})
    with pytest.raises(layout.ReuseError, match="no width for P0"):
        layout.Cell("bbs_inv_1", PLAN, plan, devices, {"A", "Y", "VDD", "VSS"}, {"N0": 750})


# Narrower cases of the width run

def test_narrower_cases():
    record = build.sizing_record("bbs_inv_1")
    least = dict((d["name"], d) for d in build.narrower("bbs_inv_x", "bbs_inv_1", "least")[1]["devices"])
    assert {name: d["width"] for name, d in least.items()} == {"N0": 0.15, "P0": 0.15}
    assert {name: d["wired"] for name, d in least.items()} == \
        {d["name"]: d.get("wired", d["width"]) for d in record["devices"]}
    first = build.narrower("bbs_inv_x", "bbs_inv_1", {"seed": 1})[1]["devices"]
    again = build.narrower("bbs_inv_x", "bbs_inv_1", {"seed": 1})[1]["devices"]
    other = build.narrower("bbs_inv_x", "bbs_inv_1", {"seed": 2})[1]["devices"]
    assert first == again and first != other
    for device in first:
        assert LEAST / 1000 <= device["width"] <= device["wired"]


def test_half_scales_the_shorter_chains():
    stage = logic.stages(build.description("bbs_csc0_1"))[0]
    for device in build.narrower("bbs_csc0_x", "bbs_csc0_1", "half")[1]["devices"]:
        wired, width = round(device["wired"] * 1000), round(device["width"] * 1000)
        if device["chain"] == sizing.longest(stage.chains(device["type"])):
            assert width == wired
        else:
            assert width == max(sizing.snap(Decimal(wired) / 2, PLAN.grid), LEAST)


@pytest.mark.parametrize("choice, message", [
    ("most", "we expect least, half"),
    ({"seed": 1, "count": 2}, "has no device"),
    ({"Z9": 0.2}, "has no device Z9"),
])
def test_garbled_narrower_cases_fail(choice, message):
    with pytest.raises(ValueError, match=message):
        build.narrower("bbs_inv_x", "bbs_inv_1", choice)


def test_a_narrower_case_takes_a_new_name():
    with pytest.raises(ValueError, match="takes a new cell name"):
        build.narrower("bbs_csc0_1", "bbs_inv_1", "least")


# Drawings of the sizing loop

def drawn(sites, **widths):
    return sweep.Drawn(widths, {}, {}, sites, "widest")


def candidate(**widths):
    return sweep.Candidate(None, None, {"Y": Decimal(1)}, widths)


@pytest.mark.parametrize("order", [1, -1])
def test_the_fewest_sites_that_hold_win(order):
    evaluator = object.__new__(sweep.Evaluator)
    options = [drawn(7, a=500, b=500), drawn(6, a=400, b=400), drawn(5, a=300, b=300)][::order]
    evaluator.drawings = {(): options}
    assert evaluator.covering(candidate(a=400, b=350)).sites == 6
    assert evaluator.covering(candidate(a=300, b=300)).sites == 5
    assert evaluator.covering(candidate(a=500, b=500)).sites == 7
    assert evaluator.covering(candidate(a=505, b=300)) is None


def test_a_drawing_holds_only_for_its_own_devices():
    assert not drawn(5, a=300).holds(candidate(a=300, b=300))
    assert drawn(5, a=300, b=300).holds(candidate(a=300, b=300))
    assert not drawn(5, a=300, b=300).holds(candidate(a=300, b=305))


class Wiring(sweep.Evaluator):
    """An evaluator whose searches wire every candidate whose widest width is at most
    limit nm, and count the searches."""

    def __init__(self, limit):
        self.limit, self.drawings, self.tops, self.searches, self.asked = limit, {}, {}, 0, []
        self.tried, self.name = set(), "bbs_test"

    def searched_side_by_side(self, candidates):
        return [self.searched(item) for item in candidates]

    def searched(self, item):
        self.asked.append(max(item.widths.values()))
        if max(item.widths.values()) <= self.limit:
            return sweep.Drawn(dict(item.widths), {}, {}, 6, "")
        return None


def widest_at(level):
    return candidate(a=int(1000 * level), b=int(800 * level))


def test_the_ceiling_is_one_where_the_widest_wires():
    evaluator = Wiring(1000)
    assert evaluator.ceiling({"Y": 1}, widest_at) == 1
    assert evaluator.asked == [1000]


@pytest.mark.parametrize("limit", [124, 125, 620, 905])
def test_the_top_is_the_highest_level_that_wires(limit):
    evaluator = Wiring(limit)
    top = evaluator.ceiling({"Y": 1}, widest_at)
    assert 0 <= top < 1
    assert max(widest_at(top).widths.values()) <= limit
    assert limit - 1000 * top < 1000 / sweep.TOP_LEVELS
    assert len(evaluator.asked) == 1 + sweep.TOP_LEVELS
    assert evaluator.ceiling({"Y": 1}, widest_at) == top
    assert len(evaluator.asked) == 1 + sweep.TOP_LEVELS


def test_a_candidate_is_searched_once_whether_it_wired_or_not():
    evaluator = Wiring(500)
    evaluator.search([widest_at(Decimal(1))], "widest")
    assert evaluator.ceiling({"Y": 1}, widest_at) < 1
    assert evaluator.asked.count(1000) == 1
    assert evaluator.search([widest_at(Decimal(1)), widest_at(Decimal("0.5"))], "top") == \
        [None, evaluator.covering(widest_at(Decimal("0.5")))]
    assert evaluator.asked.count(1000) == 1 and evaluator.asked.count(500) == 1


def test_an_arrangement_that_never_wires_has_a_ceiling_of_zero():
    evaluator = Wiring(-1)
    assert evaluator.ceiling({"Y": 2}, widest_at) == 0


def test_a_drawing_keeps_which_placement_of_its_search_wired(monkeypatch):
    class Found:
        sites = 9
        choice = {"placement": {"nmos": "C:Y N0 C:VSS"}, "wiring": {"Y": ""},
                  "searched": {"placement": "description", "empty_columns": 1}}

    monkeypatch.setattr(sweep, "candidate_record", lambda base, item: {})
    monkeypatch.setattr(build, "draw_sized", lambda cell, record, plan: Found())
    evaluator = Wiring(1000)
    evaluator.base = evaluator.cell = evaluator.template = None
    drawn = sweep.Evaluator.searched(evaluator, widest_at(Decimal(1)))
    assert drawn.searched == {"placement": "description", "empty_columns": 1} and drawn.sites == 9
