import sys
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from bbs import build, layout, logic, placement, sweep, template, views, wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "probe"
PLAN = template.load()

sys.path.insert(0, str(ROOT / "tools"))
import probe_drawer  # noqa: E402


def drawing(sites):
    searched = {"ranked": 1, "routed": 0, "refused": 0, "placement": "description"}
    return SimpleNamespace(sites=sites, choice={"searched": searched, "placement": {"nmos": "", "pmos": ""}},
                           gds=lambda path: None)


def unwired():
    return layout.SearchError("stopped by the test", {"ranked": 0, "routed": 0, "refused": 0, "rank": None})


def arrangement_devices(number):
    cell = build.description("bbs_ha0_1")
    stages = logic.stages(cell)
    fingers = sweep.arrangements(stages)[number]
    candidate = sweep.at_level(stages, 1.25, 1.0, Decimal("0.5"), PLAN, fingers)
    record = sweep.candidate_record(build.sizing_record("bbs_ha0_1"), candidate)
    return placement.transistors(views.devices(cell, record)), build.ports(cell)


@pytest.fixture
def in_threads(monkeypatch):
    """The probe's searches in threads of this process, where the stubbed search holds."""
    monkeypatch.setattr(probe_drawer, "ProcessPoolExecutor", ThreadPoolExecutor)


# The placement file
@pytest.mark.parametrize("mode", ["--start", "--widest"])
def test_the_option_reads_a_placement_file(mode, in_threads, monkeypatch, tmp_path, capsys):
    asked = []

    def search(name, plan, devices, ports, limits, described=None):
        asked.append(described)
        return drawing(12)

    monkeypatch.setattr(layout, "search", search)
    path = CASES / "ha0_dense.yaml"
    arguments = [mode, "bbs_ha0_1", "--placement", str(path), "--out", str(tmp_path)]
    if mode == "--widest":
        arguments += ["--arrangements", "0", "15"]
    assert probe_drawer.main(arguments) == 0
    rows = yaml.safe_load(path.read_text())
    assert asked and all(described == rows for described in asked)
    assert "12 sites" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["absent.yaml", "no_nmos.yaml", "unknown_device.yaml", "not_yaml.yaml"])
@pytest.mark.parametrize("mode", ["--start", "--widest"])
def test_a_missing_or_garbled_placement_file_fails(name, mode, monkeypatch, capsys):
    def search(*arguments):
        raise AssertionError("a refused placement file is never searched")

    monkeypatch.setattr(layout, "search", search)
    path = CASES / name
    with pytest.raises(SystemExit) as stopped:
        probe_drawer.main([mode, "bbs_ha0_1", "--placement", str(path)])
    assert stopped.value.code != 0
    assert str(path) in capsys.readouterr().err


@pytest.mark.parametrize("name", ["ha0_dense.yaml", "ha0_today.yaml"])
def test_a_placement_file_fits_every_arrangement(name):
    rows = probe_drawer.read_placement(CASES / name)
    for number in range(16):
        devices, ports = arrangement_devices(number)
        drawn = layout.given_cell("bbs_ha0_1", PLAN, rows, devices, ports)
        gates = [token.device for token in drawn.plan.nmos + drawn.plan.pmos if isinstance(token, placement.Gate)]
        assert sorted(gates) == sorted(device.name for device in devices)


def test_an_unknown_device_is_named():
    rows = probe_drawer.read_placement(CASES / "unknown_device.yaml")
    devices, ports = probe_drawer.start_devices("bbs_ha0_1", PLAN)
    with pytest.raises(probe_drawer.PlacementFileError, match="S_N20"):
        probe_drawer.check_placement(CASES / "unknown_device.yaml", rows, "bbs_ha0_1", PLAN, [(devices, ports)])


def test_the_placement_takes_a_mode():
    with pytest.raises(SystemExit):
        probe_drawer.main(["--placement", str(CASES / "ha0_dense.yaml")])
    with pytest.raises(SystemExit):
        probe_drawer.main(["--start", "bbs_ha0_1", "--levels"])


# The levels below the widest
def stub_levels(monkeypatch, wired):
    """A search that wires at the levels of wired, by sites, and nowhere else, known by
    the widths of arrangement 0 at each level."""
    by_widths = {}
    for level in [Decimal(1), *probe_drawer.LEVELS]:
        _, devices, _ = probe_drawer.level_candidate("bbs_ha0_1", PLAN, 0, level)
        by_widths[tuple(device.width for device in devices)] = level
    assert len(by_widths) == len(probe_drawer.LEVELS) + 1

    def search(name, plan, devices, ports, limits, described=None):
        level = by_widths[tuple(device.width for device in devices)]
        if level not in wired:
            raise unwired()
        return drawing(wired[level])

    monkeypatch.setattr(layout, "search", search)


@pytest.mark.parametrize("wired, said", [
    ({Decimal("0.25"): 14, Decimal("0.5"): 15}, "highest level that wires 0.5, 15 sites"),
    ({Decimal("0.5"): 15, Decimal("0.25"): 14}, "highest level that wires 0.5, 15 sites"),
    ({Decimal("0.5"): 13, Decimal("0.25"): 14}, "highest level that wires 0.5, 13 sites"),
    ({Decimal(0): 12}, "highest level that wires 0, 12 sites"),
    ({Decimal("0.875"): 16}, "highest level that wires 0.875, 16 sites"),
    ({}, "no level wires"),
])
def test_levels_pick_the_highest_that_wires(wired, said, in_threads, monkeypatch, capsys):
    stub_levels(monkeypatch, wired)
    probe_drawer.main(["--widest", "bbs_ha0_1", "--levels", "--arrangements", "0", "--workers", "2",
                       "--placement", str(CASES / "ha0_dense.yaml")])
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith(" 0  A_n:1 B_n:1 S:1 CO:1") and "no wiring" in out.splitlines()[0]
    assert f" 0  {said}" in out
    assert out.count("    level ") == len(probe_drawer.LEVELS)


def test_levels_are_not_searched_where_the_widest_wires(in_threads, monkeypatch, capsys):
    stub_levels(monkeypatch, {Decimal(1): 17, Decimal("0.5"): 15})
    probe_drawer.main(["--widest", "bbs_ha0_1", "--levels", "--arrangements", "0"])
    out = capsys.readouterr().out
    assert "17 sites" in out and "level" not in out


@pytest.mark.parametrize("found, chosen", [
    ([(Decimal("0.25"), 14), (Decimal("0.5"), 19)], (Decimal("0.5"), 19)),
    ([(Decimal("0.5"), 19), (Decimal("0.25"), 14)], (Decimal("0.5"), 19)),
    ([(Decimal(0), 12), (Decimal("0.125"), None)], (Decimal(0), 12)),
    ([(Decimal(0), None), (Decimal("0.125"), None)], None),
])
def test_the_highest_level_in_either_order(found, chosen):
    assert probe_drawer.highest(found) == chosen


# Known misses of the dense placements
@pytest.mark.xfail(strict=True, raises=layout.GivenError,
                   reason="folded doubles one row's runs alone where the other row's runs over the same "
                          "columns span other slots, and the filler cuts the other row's chains")
@pytest.mark.parametrize("case, arrangement", [("ha0_co_on_rails.yaml", 1), ("ha0_shifted.yaml", 2)],
                         ids=["co_on_the_xor_rails", "xor_rows_shifted"])
def test_a_placement_whose_rows_differ_in_their_runs_folds(case, arrangement):
    rows = probe_drawer.read_placement(CASES / case)
    layout.given_cell("bbs_ha0_1", PLAN, rows, *arrangement_devices(arrangement))


# We take the cause to be the join of S, which Metal1 cannot cross, with no room for a poly
# contact between it and the gates beside it, while A, A_n and B_n have gates on both sides.
@pytest.mark.xfail(strict=True, raises=wiring.WiringError,
                   reason="the dense placement wires only with an empty column that splits its S contact")
def test_the_dense_placement_wires_without_openings():
    rows = probe_drawer.read_placement(CASES / "ha0_dense.yaml")
    devices, ports = probe_drawer.start_devices("bbs_ha0_1", PLAN)
    cell = layout.given_cell("bbs_ha0_1", PLAN, rows, devices, ports)
    grid = layout.grid_of(cell, refuse=True)
    layout.route(cell, grid, 1, build.LIMITS["rounds"])
