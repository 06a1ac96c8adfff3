import sys
from decimal import Decimal
from pathlib import Path

import pytest
import yaml

from bbs import build, layout, logic, placement, sizing, sweep, template, views, wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLAN = template.load()
ONE_ORDER = dict(build.LIMITS, empty=0, orders=1)


def case(name):
    return yaml.safe_load((CASES / "search" / name).read_text())


def probe_cell(name):
    """The devices and ports of a cell of tests/cases/probe.yaml at its starting widths."""
    entries = yaml.safe_load((CASES / "probe.yaml").read_text())["cells"]
    entry = next(entry for entry in entries if entry["name"] == name)
    record = {"cell": name, "devices": sizing.start(entry, PLAN)}
    devices = placement.transistors(views.devices(entry, record))
    return devices, set(entry["pins"]) | set(placement.RAILS.values())


MUX = case("mux2.yaml")
MUX_DEVICES, MUX_PORTS = probe_cell(MUX["cell"])


def mux(name):
    return placement.decode(MUX[name], MUX_DEVICES, MUX_PORTS)


def mux_cell(name):
    return layout.Cell(MUX["cell"], PLAN, mux(name), MUX_DEVICES, MUX_PORTS)


def given(monkeypatch, plans):
    """The search's placements, in this order, in place of those of the netlist."""
    monkeypatch.setattr(placement, "candidates", lambda *args, **kwargs: iter(plans))


def ranked_rows(name, devices, ports, limits):
    return [placement.encode(cell.plan) for _, _, cell in
            layout.ranked(name, PLAN, devices, ports, limits)]


# Order
def test_equal_sites_and_order_keep_the_lower_estimate_in_both_orders(monkeypatch):
    spread, packed = mux_cell("spread"), mux_cell("packed")
    assert spread.sites == packed.sites
    assert layout.order_of(spread.plan) == layout.order_of(packed.plan)
    assert layout.estimate(packed) < layout.estimate(spread)
    layout.route(spread, layout.grid_of(spread), 1, build.LIMITS["rounds"])

    for plans in ([spread.plan, packed.plan], [packed.plan, spread.plan]):
        given(monkeypatch, plans)
        drawing = layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, ONE_ORDER)
        assert drawing.choice["placement"] == MUX["packed"]
        assert drawing.choice["searched"] == {"placement": "ranked", "ranked": 2, "routed": 1, "refused": 0,
                                              "rank": 1, "empty_columns": 0}
        assert drawing.sites == packed.sites


def test_the_order_comes_before_the_estimate_in_both_orders(monkeypatch):
    failing, crossed = mux_cell("failing"), mux_cell("crossed")
    assert failing.sites == crossed.sites
    assert layout.order_of(failing.plan) < layout.order_of(crossed.plan)
    assert layout.estimate(crossed) < layout.estimate(failing)
    for plans in ([failing.plan, crossed.plan], [crossed.plan, failing.plan]):
        given(monkeypatch, plans)
        assert ranked_rows(MUX["cell"], MUX_DEVICES, MUX_PORTS, ONE_ORDER) == \
            [MUX["failing"], MUX["crossed"]]


def xor_case():
    found = yaml.safe_load((CASES / "drawer" / "xor.yaml").read_text())
    description = found["description"]
    record = {"cell": description["name"], "devices": sizing.start(description, PLAN)}
    devices = placement.transistors(views.devices(description, record))
    ports = build.ports(description)
    return description["name"], devices, ports, placement.decode(found["placement"], devices, ports)


def test_an_opening_of_fewer_sites_is_routed_before_a_shifted_placement(monkeypatch):
    name, devices, ports, base = xor_case()
    shifted = placement.aligned([token for token in base.nmos], base.pmos, 2)
    sites = {plan: layout.Cell(name, PLAN, value, devices, ports).sites
             for plan, value in (("base", base), ("shifted", shifted))}
    assert sites == {"base": 8, "shifted": 11}
    shifted_cell = layout.Cell(name, PLAN, shifted, devices, ports)
    layout.route(shifted_cell, layout.grid_of(shifted_cell), build.LIMITS["orders"],
                 build.LIMITS["rounds"])

    limits = dict(build.LIMITS, empty=1, openings=5, orders=1)
    orders = []
    for plans in ([base, shifted], [shifted, base]):
        given(monkeypatch, plans)
        found = layout.ranked(name, PLAN, devices, ports, limits)
        orders.append([placement.encode(cell.plan) for _, _, cell in found])
        counts = [cell.sites for _, _, cell in found]
        assert counts == sorted(counts) and counts[1] == 9
    assert orders[0] == orders[1]

    drawing = layout.search(name, PLAN, devices, ports, limits)
    searched = drawing.choice["searched"]
    assert drawing.sites < sites["shifted"] and searched["empty_columns"] == 1
    shifted_rank = orders[0].index(placement.encode(shifted)) + 1
    assert searched["rank"] < shifted_rank and searched["routed"] >= 2


# Refusal
UNREACHABLE = case("unreachable.yaml")


def unreachable_cell():
    found = UNREACHABLE
    devices = [placement.Transistor(name, kind, gate, drain, source, round(width * 1000))
               for name, kind, gate, drain, source, width in found["devices"]]
    ports = set(found["pins"]) | set(placement.RAILS.values())
    plan = placement.decode(found["placement"], devices, ports)
    return devices, ports, layout.Cell(found["cell"], PLAN, plan, devices, ports)


def test_a_terminal_without_a_path_is_refused_before_the_conflict_table(monkeypatch):
    devices, ports, cell = unreachable_cell()

    def built(grid):
        raise AssertionError("the conflict table was built")

    monkeypatch.setattr(wiring.Grid, "_conflicts", built)
    with pytest.raises(wiring.Unreachable, match="of B has no path to"):
        layout.grid_of(cell, refuse=True)

    given(monkeypatch, [cell.plan])
    with pytest.raises(layout.SearchError, match="^bbs_ha0_1: none of the 1 placements") as error:
        layout.search(cell.name, PLAN, devices, ports, dict(build.LIMITS, empty=0))
    assert error.value.searched == {"ranked": 1, "routed": 0, "refused": 1, "rank": None}

    # The description's own placement and its openings are refused alike.
    given(monkeypatch, [])
    with pytest.raises(layout.SearchError, match="^bbs_ha0_1: none of the 0 placements") as error:
        layout.search(cell.name, PLAN, devices, ports, dict(build.LIMITS, empty=0), UNREACHABLE["placement"])
    assert error.value.searched == {"ranked": 0, "routed": 0, "refused": 0, "rank": None,
                                    "described": 0, "described_refused": 1}


def test_the_refusal_is_the_first_rounds_own_failure():
    _, _, cell = unreachable_cell()
    grid = layout.grid_of(cell)
    terminals = [terminal for terminal in grid.terminals if terminal.net == "B"]
    assert grid.route("B", terminals, True) is None
    with pytest.raises(wiring.WiringError, match="no order of the first 1 wires every net"):
        layout.route(cell, grid, 1, 1)


def test_a_placement_that_wires_is_not_refused():
    cell = mux_cell("wiring")
    grid = layout.grid_of(cell, refuse=True)
    layout.route(cell, grid, 1, build.LIMITS["rounds"])


def pin_grid(closed, second=False):
    """A grid of three columns and three levels on which net A has a terminal at the
    bottom left node, with a second at the bottom right where second is set, and its
    landing at the top right, and net B a small square on Metal1 and poly at each of
    the nodes closed."""
    xs, ys = [400, 1000, 1600], [1000, 1600, 2200]
    spots = [(xs[i] - 5, ys[j] - 5, xs[i] + 5, ys[j] + 5) for i, j in closed]
    fixed = {"A": {"Metal1": []}, "B": {"Metal1": spots, "GatPoly": list(spots)}}
    terminals = [wiring.Terminal("first", "A", [((wiring.METAL, 0, 0), None)])]
    if second:
        terminals.append(wiring.Terminal("second", "A", [((wiring.METAL, 2, 0), None)]))
    box = (xs[2] - 5, ys[2] - 5, xs[2] + 5, ys[2] + 5)
    landing = wiring.Element("p.A.2.2.0", {wiring.METAL: [box]}, ((wiring.METAL, 2, 2),))
    return wiring.Grid(PLAN, xs, ys, xs[-1] + 400, fixed, [], terminals,
                       {"A": [((wiring.METAL, 2, 2), landing)]}, refuse=True)


@pytest.mark.parametrize("closed, second, message", [
    ([(0, 0)], False, "terminal first of A has no free entry"),
    ([(2, 2)], False, "no landing of pin A has a path"),
    ([(1, 0), (0, 1)], False, "no landing of pin A has a path"),
    ([(1, 0), (1, 1), (1, 2)], True, "terminal second of A has no path to first"),
])
def test_a_grid_without_a_path_is_refused(closed, second, message):
    pin_grid([], second)
    with pytest.raises(wiring.Unreachable, match=message):
        pin_grid(closed, second)


# Limits
def test_a_search_just_past_its_limit_of_routed_placements_fails_with_its_name(monkeypatch):
    given(monkeypatch, [mux("failing"), mux("wiring")])
    with pytest.raises(layout.SearchError, match="^bbs_mux2_1: the search reaches its limit of 1 "
                                                 "routed placements at rank 2 of 2") as error:
        layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, dict(ONE_ORDER, routed=1))
    assert error.value.searched == {"ranked": 2, "routed": 1, "refused": 0, "rank": 2}

    drawing = layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, dict(ONE_ORDER, routed=2))
    assert drawing.choice["placement"] == MUX["wiring"]
    assert drawing.choice["searched"]["routed"] == 2


@pytest.mark.parametrize("routed", [None, 0, -1, "2", 1.5, True])
def test_a_garbled_limit_of_routed_placements_fails(monkeypatch, routed):
    given(monkeypatch, [mux("wiring")])
    limits = dict(ONE_ORDER, routed=routed)
    if routed is None:
        del limits["routed"]
    with pytest.raises(ValueError, match="^bbs_mux2_1: the search's limit of routed placements"):
        layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, limits)


def garbled(kind, old, new):
    rows = dict(MUX["wiring"])
    assert old in rows[kind]
    rows[kind] = rows[kind].replace(old, new, 1)
    return rows


@pytest.mark.parametrize("rows", [
    garbled("nmos", "N_N10", "N_N99"),
    garbled("pmos", "C:VDD X_P00", "C;VDD X_P00"),
    garbled("nmos", " X_N00 C:X", ""),
    {"nmos": MUX["wiring"]["nmos"]},
    None,
], ids=["unknown device", "garbled contact", "short row", "missing row", "missing"])
def test_a_garbled_placement_is_refused_with_its_cells_name(rows):
    with pytest.raises(placement.PlacementError, match="^bbs_mux2_1: "):
        layout.recorded(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, rows, {}, build.LIMITS,
                        fresh=False)


# The description's placement
def test_a_placement_of_fewer_sites_wins_over_the_description_in_both_orders(monkeypatch):
    assert (mux_cell("spread").sites, mux_cell("wiring").sites) == (10, 8)
    for plans in ([mux("failing"), mux("wiring")], [mux("wiring"), mux("failing")]):
        given(monkeypatch, plans)
        drawing = layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, ONE_ORDER, MUX["spread"])
        assert drawing.choice["placement"] == MUX["wiring"] and drawing.sites == 8
        assert drawing.choice["searched"]["placement"] == "ranked"
        assert drawing.choice["searched"]["described"] == 1


def test_the_description_stands_where_no_placement_of_fewer_sites_wires(monkeypatch):
    given(monkeypatch, [mux("failing"), mux("packed")])
    drawing = layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, ONE_ORDER, MUX["spread"])
    assert drawing.choice["placement"] == MUX["spread"] and drawing.sites == 10
    # The packed placement has as many sites as the description's, so it is not routed.
    assert drawing.choice["searched"] == {"placement": "description", "empty_columns": 0, "ranked": 2,
                                          "routed": 1, "refused": 0, "described": 1, "described_refused": 0}


def test_no_placement_is_routed_past_a_description_of_the_fewest_sites(monkeypatch):
    given(monkeypatch, [mux("failing"), mux("crossed")])
    drawing = layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, ONE_ORDER, MUX["wiring"])
    assert drawing.choice["placement"] == MUX["wiring"]
    assert drawing.choice["searched"]["routed"] == 0


def test_the_description_stands_at_the_limit_of_routed_placements(monkeypatch):
    given(monkeypatch, [mux("failing"), mux("wiring")])
    drawing = layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, dict(ONE_ORDER, routed=1),
                            MUX["spread"])
    assert drawing.choice["placement"] == MUX["spread"]
    assert drawing.choice["searched"] == {"placement": "description", "empty_columns": 0, "ranked": 2,
                                          "routed": 1, "refused": 0, "described": 1, "described_refused": 0}
    drawing = layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, dict(ONE_ORDER, routed=2),
                            MUX["spread"])
    assert drawing.choice["placement"] == MUX["wiring"]


def test_a_description_that_wires_only_with_an_empty_column_is_opened(monkeypatch):
    name, devices, ports, base = xor_case()
    cell = layout.Cell(name, PLAN, base, devices, ports)
    with pytest.raises(wiring.WiringError):
        layout.route(cell, layout.grid_of(cell), 1, build.LIMITS["rounds"])
    given(monkeypatch, [])
    described = placement.encode(base)

    # Without empty columns nothing wires, and the ranked search has nothing to route.
    with pytest.raises(layout.SearchError, match=f"^{name}: none of the 0 placements") as error:
        layout.search(name, PLAN, devices, ports, dict(build.LIMITS, empty=0, orders=1), described)
    assert error.value.searched["described"] == 1

    drawing = layout.search(name, PLAN, devices, ports, dict(build.LIMITS, empty=1, orders=1), described)
    searched = drawing.choice["searched"]
    assert searched["placement"] == "description" and searched["empty_columns"] == 1
    assert drawing.sites > cell.sites and searched["described"] >= 2
    opened = [encode for encode in (placement.encode(plan) for plan in placement.opened(base, 1))]
    assert drawing.choice["placement"] in opened


def test_the_openings_of_a_description_are_routed_in_order_of_sites(monkeypatch):
    name, devices, ports, base = xor_case()
    found = layout.described_cells(name, PLAN, placement.encode(base), devices, ports,
                                   dict(build.LIMITS, empty=2, openings=3))
    assert [empty for empty, _ in found][0] == 0 and len(found) == 7
    counts = [cell.sites for _, cell in found]
    assert counts == sorted(counts) and counts[0] == 8
    assert {empty for empty, _ in found} == {0, 1, 2}

    routed = []

    def wired(cell, limits):
        routed.append(cell.sites)
        return None

    monkeypatch.setattr(layout, "wired", wired)
    given(monkeypatch, [])
    with pytest.raises(layout.SearchError):
        layout.search(name, PLAN, devices, ports, dict(build.LIMITS, empty=2, openings=3), placement.encode(base))
    assert routed == counts


def test_a_description_that_never_wires_leaves_the_ranked_search_to_run(monkeypatch):
    given(monkeypatch, [mux("wiring")])
    drawing = layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, dict(ONE_ORDER, empty=2),
                            MUX["failing"])
    assert drawing.choice["placement"] == MUX["wiring"]
    searched = drawing.choice["searched"]
    assert searched["placement"] == "ranked" and searched["rank"] == 1 and searched["described"] >= 2
    assert searched["empty_columns"] == 0
    given(monkeypatch, [mux("failing")])
    with pytest.raises(layout.SearchError, match="^bbs_mux2_1: none of the 1"):
        layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, ONE_ORDER, MUX["failing"])


@pytest.mark.parametrize("rows", [
    garbled("nmos", "N_N10", "N_N99"),
    garbled("nmos", " X_N00 C:X", ""),
    {"nmos": MUX["wiring"]["nmos"]},
    "C:S_n S_n_N00",
], ids=["unknown device", "short row", "missing row", "no rows"])
def test_a_description_that_does_not_fit_its_devices_fails_with_its_name(monkeypatch, rows):
    given(monkeypatch, [mux("wiring")])
    with pytest.raises(layout.GivenError, match="^bbs_mux2_1: the description's placement"):
        layout.search(MUX["cell"], PLAN, MUX_DEVICES, MUX_PORTS, ONE_ORDER, rows)


# placement.folded doubles a run of series devices in one row where the other row holds
# parallel devices over the same columns, so the conventional descriptions fold into no
# placement wherever a NAND, NOR or AOI stage takes two fingers (plan:drawer:folded_runs).
FOLDS_SERIES_RUNS = pytest.mark.xfail(strict=True, reason="plan:drawer:folded_runs: a folded series "
                                                         "run of a conventional stage does not decode")


@pytest.mark.parametrize("name", [pytest.param(name, marks=FOLDS_SERIES_RUNS)
                                  if build.description(name).get("style") == "conventional" else name
                                  for name in build.names() if build.description(name).get("placement")])
def test_a_described_placement_fits_every_arrangement(name):
    cell = build.description(name)
    stages = logic.stages(cell)
    base = build.sizing_record(name)
    for fingers in sweep.arrangements(stages):
        candidate = sweep.at_level(stages, 1.25, 1.0, Decimal("0.5"), PLAN, fingers)
        devices = placement.transistors(views.devices(cell, sweep.candidate_record(base, candidate)))
        drawn = layout.given_cell(name, PLAN, cell["placement"], devices, build.ports(cell))
        gates = [token.device for token in drawn.plan.nmos + drawn.plan.pmos if isinstance(token, placement.Gate)]
        assert sorted(gates) == sorted(device.name for device in devices)


def test_a_missing_case_fails():
    with pytest.raises(FileNotFoundError):
        case("absent.yaml")


# The probe's widest candidates
sys.path.insert(0, str(ROOT / "tools"))
import probe_drawer  # noqa: E402


def test_the_probe_takes_every_arrangement_at_its_widest():
    found = list(probe_drawer.widest_candidates("bbs_ha0_1", PLAN))
    assert len(found) == 16
    assert [len(devices) for _, devices, _ in found][:2] == [16, 20]
    assert found[0][0] == {"A_n": 1, "B_n": 1, "S": 1, "CO": 1}
    assert found[-1][0] == {"A_n": 2, "B_n": 2, "S": 2, "CO": 2} and len(found[-1][1]) == 32
    listed = {device.name: device.width for device in found[0][1]}
    assert listed == {name: round(width * 1000) for name, _, _, _, _, width in UNREACHABLE["devices"]}


def test_the_probe_searches_from_the_description_as_the_sweep_does(monkeypatch):
    asked = []

    def search(name, template, devices, ports, limits, described=None):
        asked.append(described)
        raise layout.SearchError("stopped by the test", {"ranked": 0, "routed": 0, "refused": 0, "rank": None})

    monkeypatch.setattr(layout, "search", search)
    found = probe_drawer.widest_one("bbs_ha0_1", 0, build.LIMITS)
    assert found[2] is None and asked == [build.description("bbs_ha0_1")["placement"]]


def test_the_probe_refuses_a_missing_cell_or_arrangement(capsys):
    with pytest.raises(FileNotFoundError):
        list(probe_drawer.widest_candidates("bbs_none_1", PLAN))
    with pytest.raises(SystemExit):
        probe_drawer.main(["--widest", "bbs_ha0_1", "--arrangements", "16"])
    with pytest.raises(SystemExit):
        probe_drawer.main(["bbs_none_1"])
