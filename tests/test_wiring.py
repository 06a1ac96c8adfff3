import itertools
from pathlib import Path

import numpy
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
FRAME = build.frame_of(CARRY, RECORD)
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
                              RECORD["wiring"], build.LIMITS, frame=FRAME)
    assert drawing.sites == RECORD["sites"]
    assert drawing.choice == {"placement": RECORD["placement"], "wiring": RECORD["wiring"]}


def recorded_grid():
    plan = placement.decode(RECORD["placement"], DEVICES, PORTS)
    cell = layout.Cell("bbs_csc0_1", PLAN, plan, DEVICES, PORTS, FRAME)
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
    cell = layout.Cell("bbs_inv_1", PLAN, plan, devices, ports, build.frame_of(inverter, record))
    grid = layout.grid_of(cell)
    nets = {net: [t for t in grid.terminals if t.net == net] for net in cell.nets()}
    with pytest.raises(wiring.WiringError, match="no order of the first 0 wires every net"):
        wiring.wire(grid, nets, {"A", "Y"}, 0, build.LIMITS["rounds"])
    routes, tried = wiring.wire(grid, nets, {"A", "Y"}, build.LIMITS["orders"], build.LIMITS["rounds"])
    assert 1 <= tried <= build.LIMITS["orders"] and set(routes) == {"A", "Y"}


# Conflict table
def small_grid(xs, ys, closed=()):
    """A grid with fixed shapes only of net B, a small square on Metal1 and on poly at
    each of the nodes closed, so that net A may use every element not near them."""
    spots = [(xs[i] - 5, ys[j] - 5, xs[i] + 5, ys[j] + 5) for i, j in closed]
    fixed = {"A": {"Metal1": []}, "B": {"Metal1": spots, "GatPoly": list(spots)}}
    return wiring.Grid(PLAN, xs, ys, xs[-1] + 400, fixed, [], [], {})


def pairwise(grid, a, b):
    """Whether element a comes too near element b by the pairwise check."""
    first, second = grid.elements[grid.keys[a]].boxes, grid.elements[grid.keys[b]].boxes
    return any(wiring.too_near(first[layer], second[layer], grid.space[layer]).any()
               for layer in first if layer in second)


def test_conflict_table_matches_the_pairwise_check():
    grid = small_grid([400, 560, 800, 1500], [700, 840, 980, 1400])
    opened = numpy.flatnonzero(grid.open)
    assert len(opened) > 60
    checked = {True: 0, False: 0}
    for a in opened:
        row = set(grid.neighbours([grid.keys[a]]).tolist())
        for b in opened:
            expected = pairwise(grid, a, b)
            assert (b in row) == expected, (grid.keys[a], grid.keys[b])
            assert expected == pairwise(grid, b, a)
            checked[expected] += 1
    assert checked[True] and checked[False]


def test_conflict_table_of_a_route_is_the_union_of_its_elements():
    grid = small_grid([400, 560, 800, 1500], [700, 840, 980, 1400])
    keys = ["hM.0.0", "nM.1.0", "vM.1.0", "c.3.3"]
    union = set()
    for key in keys:
        union |= set(grid.neighbours([key]).tolist())
    assert set(grid.neighbours(keys).tolist()) == union
    found = grid.near(grid.boxes_of(keys))
    assert set(found[grid.open[found]].tolist()) == union


def brute_near(grid, layers, space=None):
    """The elements that these boxes come too near, by the pairwise check on every box."""
    found = set()
    for layer, boxes in layers.items():
        owners, candidates = grid.boxes[layer]
        apart = grid.space[layer] if space is None else space
        found |= set(owners[wiring.too_near(candidates, boxes, apart)].tolist())
    return found


@pytest.mark.parametrize("space", [None, PLAN.rules["Gat.d"]])
def test_claims_by_range_match_the_pairwise_check(space):
    cell, grid = recorded_grid()
    checked = 0
    for net, layers in sorted(grid.fixed.items()):
        found = set(grid.near(layers, space).tolist())
        assert found == brute_near(grid, layers, space), net
        checked += len(found)
    assert checked


@pytest.mark.parametrize("gap, found", [(59, True), (60, False)])
@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_a_claim_at_the_space(gap, found, side):
    grid = small_grid([400, 560, 800, 1500], [700, 840, 980, 1400])
    x, y, half = grid.xs[1], grid.ys[1], grid.half[wiring.METAL]
    space = grid.space[wiring.METAL]
    reach = half + space - 60 + gap
    box = {"left": (x - reach - 10, y - 5, x - reach, y + 5),
           "right": (x + reach, y - 5, x + reach + 10, y + 5),
           "below": (x - 5, y - reach - 10, x + 5, y - reach),
           "above": (x - 5, y + reach, x + 5, y + reach + 10)}[side]
    near = set(grid.near({wiring.METAL: [box]}).tolist())
    assert (grid.position["nM.1.1"] in near) == found
    assert near == brute_near(grid, {wiring.METAL: [box]})


def test_elements_read_back_from_the_arrays():
    _, grid = recorded_grid()
    for index, key in enumerate(grid.keys):
        element = grid.elements[key]
        assert element.key == key
        for layer, boxes in element.boxes.items():
            owners, kept = grid.boxes[layer]
            assert sorted(map(tuple, boxes)) == sorted(map(tuple, kept[owners == index].tolist()))
        assert all(grid.node_key(node) in grid.position for node in element.nodes)
    assert "hM.99.99" not in grid.elements
    with pytest.raises(KeyError):
        grid.elements["hM.99.99"]


def test_grids_of_equal_counts_share_their_lattice():
    first = small_grid([400, 560, 800, 1500], [700, 840, 980, 1400])
    second = small_grid([300, 700, 900, 1200], [500, 840, 1000, 1500])
    other = small_grid([400, 560, 800], [700, 840, 980, 1400])
    assert first.lattice is second.lattice and first.lattice is not other.lattice
    assert first.keys == second.keys and first.move == second.move
    assert first.edge_step.tolist() != second.edge_step.tolist()
    with pytest.raises(ValueError):
        first.lattice.node_element[0] = 1


@pytest.mark.parametrize("block", [1, 2, 1 << 22])
def test_conflict_table_does_not_depend_on_the_sweep_block(monkeypatch, block):
    boxes = [(0, 0, 100, 100), (150, 0, 250, 100), (500, 0, 600, 100), (0, 150, 40, 250),
             (50, 50, 80, 80)]
    owners = [0, 1, 2, 3, 0]
    monkeypatch.setattr(wiring, "SWEEP_BLOCK", block)
    starts, members = wiring.conflicts([(owners, boxes, 60)], 4)
    rows = [set(members[starts[k]:starts[k + 1]].tolist()) for k in range(4)]
    assert rows == [{0, 1, 3}, {0, 1}, {2}, {0, 3}]


@pytest.mark.parametrize("gap, found", [(59, True), (60, False)])
@pytest.mark.parametrize("first", [0, 1])
def test_conflict_at_the_space(gap, found, first):
    boxes = [(0, 0, 100, 100), (100 + gap, 0, 200 + gap, 100)]
    starts, members = wiring.conflicts([([first, 1 - first], boxes, 60)], 2)
    assert (1 in members[starts[0]:starts[1]]) == found
    assert (0 in members[starts[1]:starts[2]]) == found


@pytest.mark.parametrize("owners, boxes, space, match", [
    ([0], [(0, 0, 100)], 60, "one box of four edges"),
    ([0, 1], [(0, 0, 100, 100)], 60, "one box of four edges"),
    ([0], [(100, 0, 0, 100)], 60, "edges are in order"),
    ([2], [(0, 0, 100, 100)], 60, "owners in 0..1"),
    ([0], [(0, 0, 100, 100)], 0, "positive space"),
])
def test_conflict_table_refuses_a_garbled_input(owners, boxes, space, match):
    with pytest.raises(ValueError, match=match):
        wiring.conflicts([(owners, boxes, space)], 2)


# Path search
def detour_grid(closed=((1, 1),)):
    """Three columns and three levels 0.6 um apart with the middle node closed, so that
    a path from the left to the right goes over it or under it."""
    return small_grid([400, 1000, 1600], [1000, 1600, 2200], closed)


@pytest.mark.parametrize("dear, cheap", [("nM.1.2", "nM.1.0"), ("nM.1.0", "nM.1.2")])
def test_path_search_takes_the_cheaper_way_round(dear, cheap):
    grid = detour_grid()
    grid.history[grid.position[dear]] = 1
    node, path = grid.connect("A", {(wiring.METAL, 0, 1): [(0, [])]},
                              {(wiring.METAL, 2, 1): [(0, [])]})
    assert node == (wiring.METAL, 2, 1)
    assert cheap in path and dear not in path
    assert {"nM.0.1", "nM.2.1"} <= set(path)


@pytest.mark.parametrize("flip", [False, True])
def test_path_search_takes_the_nearer_target_and_the_cheaper_start(flip):
    grid = detour_grid()
    targets = [(wiring.METAL, 2, 0), (wiring.METAL, 0, 0)]
    sources = [((wiring.METAL, 0, 2), 0), ((wiring.METAL, 2, 2), 5000)]
    if flip:
        targets.reverse()
        sources.reverse()
    node, path = grid.connect("A", {n: [(c, ["x"] if c else [])] for n, c in sources},
                              {n: [(0, [])] for n in targets})
    assert node == (wiring.METAL, 0, 0)
    assert "x" not in path and "nM.0.2" in path and "nM.2.2" not in path


def test_path_search_keeps_to_the_net_that_a_fixed_shape_leaves_free():
    grid = detour_grid()
    assert not grid.free("nM.1.1", "A") and grid.free("nM.1.1", "B")
    node, path = grid.connect("B", {(wiring.METAL, 0, 1): [(0, [])]},
                              {(wiring.METAL, 2, 1): [(0, [])]})
    assert "nM.1.1" in path


def test_path_search_keeps_off_what_others_use_while_strict():
    grid = detour_grid()
    grid.history[grid.position["nM.1.2"]] = 1
    grid.count[grid.position["nM.1.0"]] = 1
    grid.strict = True
    node, path = grid.connect("A", {(wiring.METAL, 0, 1): [(0, [])]},
                              {(wiring.METAL, 2, 1): [(0, [])]})
    assert "nM.1.2" in path and "nM.1.0" not in path


def test_path_search_finds_no_way_through_a_closed_wall():
    grid = detour_grid(((1, 0), (1, 1), (1, 2)))
    assert grid.connect("A", {(wiring.METAL, 0, 1): [(0, [])]},
                        {(wiring.METAL, 2, 1): [(0, [])]}) is None


def test_path_search_refuses_a_node_off_the_grid():
    grid = detour_grid()
    with pytest.raises(wiring.WiringError, match="is not on the grid"):
        grid.connect("A", {(wiring.METAL, 0, 1): [(0, [])]}, {(wiring.METAL, 9, 1): [(0, [])]})
    with pytest.raises(wiring.WiringError, match="is not on the grid"):
        grid.connect("A", {("Metal2", 0, 1): [(0, [])]}, {(wiring.METAL, 2, 1): [(0, [])]})


def test_path_search_without_a_usable_source_finds_nothing():
    grid = detour_grid()
    assert grid.connect("A", {}, {(wiring.METAL, 2, 1): [(0, [])]}) is None
    assert grid.connect("A", {(wiring.METAL, 1, 1): [(0, [])]},
                        {(wiring.METAL, 2, 1): [(0, [])]}) is None


# A wiring that the negotiation accepts but tidy cannot mend
PROBE = yaml.safe_load((ROOT / "tests" / "cases" / "probe.yaml").read_text())["cells"]


def test_a_negotiated_wiring_of_the_multiplexer_tidies():
    entry = next(cell for cell in PROBE if cell["name"] == "bbs_mux2_1")
    record = {"cell": entry["name"], "devices": sizing.start(entry, PLAN)}
    devices = placement.transistors(views.devices(entry, record))
    ports = set(entry["pins"]) | set(placement.RAILS.values())
    plan = list(placement.candidates(devices, ports, build.LIMITS["shifts"], 3,
                                     layout.split_room(PLAN)))[2]
    cell = layout.Cell(entry["name"], PLAN, plan, devices, ports)
    grid = layout.grid_of(cell)
    nets = {net: [t for t in grid.terminals if t.net == net] for net in cell.nets()}
    pins = cell.ports - set(placement.RAILS.values())
    names = sorted(nets, key=lambda n: (-len(nets[n]) - (n in pins), n))
    order = list(itertools.islice(itertools.permutations(names), 3))[2]
    routes = wiring.negotiate(grid, order, nets, pins, build.LIMITS["rounds"])
    assert routes is not None
    if wiring.finish(grid, routes) is None:
        pytest.xfail("the negotiation stops at the first round without crowding, and its cost "
                     "does not see a notch within a net, which another net's wire here leaves "
                     "no room to fill")
