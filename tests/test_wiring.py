from pathlib import Path

import pytest
import yaml

from bbs import build, layout, placement, rules, sizing, template, views, wiring
from bbs.layout import Box

ROOT = Path(__file__).resolve().parent.parent

PLAN = template.load(table=rules.load())
SPACE = PLAN.rules["M1.b"]
CARRY = build.description("bbs_csc0_1")
RECORD = build.sizing_record("bbs_csc0_1")
DEVICES = placement.transistors(views.devices(CARRY, RECORD))
PORTS = build.ports(CARRY)
WIDE = Box(0, 0, 400, 400)

# A placement of bbs_csc0_1 that does not wire within one order of the nets and 20
# rounds, and does with an empty column at its right end.

def beside(gap, shift=0):
    """A box of WIDE's size gap to its right, shift up."""
    return Box(400 + gap, shift, 800 + gap, 400 + shift)


# Notches
@pytest.mark.parametrize("first", [0, 1])
@pytest.mark.parametrize("other, found", [
    (beside(100), True),
    (beside(100, 300), True),
    (beside(SPACE), False),
    (beside(SPACE - PLAN.grid), True),
    (beside(0), False),
    (beside(0, 200), False),
])
def test_notches_between_boxes_of_one_net(first, other, found):
    pair = [WIDE, other]
    assert bool(wiring.notches([pair[first], pair[1 - first]], SPACE)) == found


def test_notch_within_one_piece():
    comb = [Box(0, 0, 600, 200), Box(0, 200, 200, 600), Box(300, 200, 600, 600)]
    assert wiring.notches(comb, SPACE)
    assert not wiring.notches([Box(0, 0, 600, 200), Box(0, 200, 200, 600),
                               Box(200 + SPACE, 200, 600, 600)], SPACE)


# Faults
@pytest.mark.parametrize("box, found", [
    (Box(0, 0, 160, 560), ["A Metal1 piece under M1.d"]),
    (Box(0, 0, 160, 565), []),
    (Box(0, 0, 200, 450), []),
])
def test_faults_find_a_metal_piece_under_its_least_area(box, found):
    # M1.d is 0.09 um2; these are 0.0896, 0.0904 and 0.09 um2.
    assert wiring.faults(PLAN, {"A": {"Metal1": [box]}}) == found


def contacts(gap, first):
    size = PLAN.rules["Cnt.a"]
    boxes = [Box(0, 0, size, size), Box(size + gap, 0, 2 * size + gap, size)]
    return {"A": {"Cont": [boxes[first]]}, "B": {"Cont": [boxes[1 - first]]}}


@pytest.mark.parametrize("first", [0, 1])
@pytest.mark.parametrize("gap, found", [(170, ["contacts under Cnt.b"]), (180, [])])
def test_faults_find_contacts_too_near(gap, first, found):
    assert PLAN.rules["Cnt.b"] == 180
    assert wiring.faults(PLAN, contacts(gap, first)) == found


def test_faults_find_a_notch():
    shapes = {"A": {"Metal1": [WIDE, beside(100)]}}
    assert wiring.faults(PLAN, shapes) == ["A Metal1 notch"]


# Tidy
def test_tidy_fills_a_gap_within_a_net():
    shapes = {"A": {"Metal1": [Box(200, 200, 600, 600), Box(700, 200, 1100, 600)]},
              "B": {"Metal1": [Box(1300, 200, 1700, 600)]}}
    tidied = wiring.tidy(PLAN, shapes, [], 2000, wiring.TIDY_PASSES)
    assert tidied is not None
    assert (600, 200, 700, 600) in tidied["A"]["Metal1"]
    assert tidied["B"] == shapes["B"]
    assert wiring.faults(PLAN, tidied) == []


def test_tidy_gives_up_where_another_net_sits_in_the_gap():
    shapes = {"A": {"Metal1": [Box(200, 200, 600, 600), Box(700, 200, 1100, 600)]},
              "B": {"Metal1": [Box(620, 300, 680, 500)]}}
    assert wiring.tidy(PLAN, shapes, [], 2000, wiring.TIDY_PASSES) is None


# Empty columns
XOR = yaml.safe_load((ROOT / "tests" / "cases" / "drawer" / "xor.yaml").read_text())


def xor_routed(plan):
    description = XOR["description"]
    record = {"cell": description["name"], "devices": sizing.start(description, PLAN)}
    devices = placement.transistors(views.devices(description, record))
    cell = layout.Cell(description["name"], PLAN, plan, devices, build.ports(description))
    return layout.route(cell, layout.grid_of(cell), 1, build.LIMITS["rounds"])


def xor_plan():
    description = XOR["description"]
    record = {"cell": description["name"], "devices": sizing.start(description, PLAN)}
    devices = placement.transistors(views.devices(description, record))
    return placement.decode(XOR["placement"], devices, build.ports(description))


def test_a_join_between_gates_needs_an_empty_column():
    plan = xor_plan()
    with pytest.raises(wiring.WiringError, match="no order of the first 1 wires every net"):
        xor_routed(plan)
    split = next(wider for wider in placement.opened(plan, 1)
                 if wider.nmos[6:11] == [plan.nmos[6], None, None, None, plan.nmos[6]])
    routes, tried = xor_routed(split)
    assert tried == 1 and set(routes) == {"A", "A_n", "B", "B_n", "S"}


# Recorded wiring
def test_recorded_carry_box_draws_at_its_record():
    drawing = layout.recorded("bbs_csc0_1", PLAN, DEVICES, PORTS, RECORD["placement"],
                              RECORD["wiring"], build.LIMITS)
    assert drawing.sites == RECORD["sites"]
    assert drawing.choice == {"placement": RECORD["placement"], "wiring": RECORD["wiring"]}


def recorded_grid():
    plan = placement.decode(RECORD["placement"], DEVICES, PORTS)
    cell = layout.Cell("bbs_csc0_1", PLAN, plan, DEVICES, PORTS)
    return cell, layout.grid_of(cell)


def test_recorded_wiring_with_an_unknown_element_is_refused():
    cell, grid = recorded_grid()
    text = dict(RECORD["wiring"], CI=RECORD["wiring"]["CI"] + " hM.99.99")
    with pytest.raises(wiring.WiringError, match="recorded element hM.99.99 of CI is unknown"):
        layout.recorded_routes(cell, grid, text)


def test_recorded_wiring_of_other_nets_is_refused():
    cell, grid = recorded_grid()
    text = {net: keys for net, keys in RECORD["wiring"].items() if net != "CI"}
    with pytest.raises(wiring.WiringError, match="the recorded wiring names nets"):
        layout.recorded_routes(cell, grid, text)


def test_recorded_wiring_reads_back():
    cell, grid = recorded_grid()
    routes = layout.recorded_routes(cell, grid, RECORD["wiring"])
    assert layout.wiring_text(routes) == RECORD["wiring"]


# Wire
def test_no_order_wires_nothing():
    record = build.sizing_record("bbs_inv_1")
    inverter = build.description("bbs_inv_1")
    devices = placement.transistors(views.devices(inverter, record))
    ports = build.ports(inverter)
    plan = placement.decode(record["placement"], devices, ports)
    cell = layout.Cell("bbs_inv_1", PLAN, plan, devices, ports)
    grid = layout.grid_of(cell)
    nets = {net: [t for t in grid.terminals if t.net == net] for net in cell.nets()}
    with pytest.raises(wiring.WiringError, match="no order of the first 0 wires every net"):
        wiring.wire(grid, nets, {"A", "Y"}, 0, build.LIMITS["rounds"])
    routes, tried = wiring.wire(grid, nets, {"A", "Y"}, 1, build.LIMITS["rounds"])
    assert tried == 1 and set(routes) == {"A", "Y"}
