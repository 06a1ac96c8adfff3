import tomllib
from pathlib import Path

import gdstk
import pytest
import yaml

from bbs import arrangement, template
from bbs.template import NM_PER_UM

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "arrangement" / "corner.yaml"
PLAN = template.load()


def drawn(folder, name, sites, height=None):
    height = PLAN.height if height is None else height
    cell = gdstk.Cell(name)
    layer, datatype = PLAN.layers["prBoundary"]
    cell.add(gdstk.rectangle((0, 0), (sites * PLAN.site_width / NM_PER_UM, height / NM_PER_UM),
                             layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(folder / f"{name}.gds"))


@pytest.fixture
def cells(tmp_path):
    for name, sites in (("bbs_tap", 2), ("bbs_inv_1", 2), ("bbs_csc0_1", 6), ("bbs_ha0_1", 16),
                        ("bbs_csc0_conv_1", 9), ("bbs_ha0_conv_1", 12)):
        drawn(tmp_path, name, sites)
    return tmp_path


def case(tmp_path, **changes):
    text = yaml.safe_load(CASE.read_text())
    text.update(changes)
    for key in [key for key, value in changes.items() if value is None]:
        del text[key]
    path = tmp_path / "case.yaml"
    path.write_text(yaml.safe_dump(text))
    return path


def test_the_case_holds_every_row_cell_of_the_library():
    library = tomllib.loads((ROOT / "signoff" / "bbs.toml").read_text())["library"]
    held = yaml.safe_load(CASE.read_text())
    assert set(held["diagonal"]) == set(library["cells"]) | {arrangement.EMPTY}
    assert held["tap"] == library["tap"]
    assert set(held["rails"]) == set(arrangement.RAILS)
    assert set(held["orders"]) == set(arrangement.ORDERS)


def test_every_pair_meets_in_both_orders_but_two_empty_sites_side_by_side():
    held = arrangement.read_case(CASE)
    found = list(arrangement.groups(held))
    for order in arrangement.ORDERS:
        ours = [(lower, upper) for kind, lower, upper in found if kind == order]
        # Seven places on the diagonal, four pairs beside, and less the rows with two
        # empty sites side by side.
        assert len(ours) == 49 * 4 - 27
        assert len(set(ours)) == len(ours)
        assert all(row != ("empty", "empty") for pair in ours for row in pair)
    rising = {(lower[0], upper[1]) for kind, lower, upper in found if kind == "rising"}
    falling = {(lower[1], upper[0]) for kind, lower, upper in found if kind == "falling"}
    assert rising == falling == {(a, b) for a in held["diagonal"] for b in held["diagonal"]}


@pytest.mark.parametrize("rail, flipped", [("VDD", [False, True]), ("VSS", [True, False])])
def test_rows_share_the_rail(cells, tmp_path, rail, flipped):
    top, used = arrangement.arrange(arrangement.read_case(CASE), cells, PLAN, rail, "rising")
    assert {cell.name for cell in used} == {"bbs_tap", "bbs_inv_1", "bbs_csc0_1", "bbs_ha0_1",
                                            "bbs_csc0_conv_1", "bbs_ha0_conv_1"}

    # origins of the first group's two rows
    rows = sorted({(round(r.origin[1] * NM_PER_UM), r.x_reflection) for r in top.references
                   if round(r.origin[1] * NM_PER_UM) <= 2 * PLAN.height})
    origins = [0, PLAN.height, 2 * PLAN.height]
    expected = [(origins[row + 1] if flip else origins[row], flip) for row, flip in enumerate(flipped)]
    assert rows == sorted(expected)


def test_the_diagonal_meets_at_the_origin(cells):
    top, _ = arrangement.arrange(arrangement.read_case(CASE), cells, PLAN, "VDD", "rising")
    # The first group has the inverter left of the corner below and right of it above.
    lower = [r for r in top.references if round(r.origin[1] * NM_PER_UM) == 0]
    inverter = [r for r in lower if r.cell.name == "bbs_inv_1"]
    assert round(inverter[0].origin[0] * NM_PER_UM) == -2 * PLAN.site_width


def test_write_gives_one_cell_for_each_rail_and_order(cells, tmp_path):
    names = arrangement.write(CASE, cells, PLAN, tmp_path / "out")
    assert names == ["bbs_corner_vdd_rising", "bbs_corner_vdd_falling",
                     "bbs_corner_vss_rising", "bbs_corner_vss_falling"]
    for name in names:
        library = gdstk.read_gds(str(tmp_path / "out" / "gds" / f"{name}.gds"))
        assert name in [cell.name for cell in library.top_level()]


def test_a_missing_cell_fails(cells, tmp_path):
    (cells / "bbs_csc0_1.gds").unlink()
    with pytest.raises(arrangement.ArrangementError, match="no drawn cell .*bbs_csc0_1.gds"):
        arrangement.write(CASE, cells, PLAN, tmp_path / "out")


def test_a_cell_of_another_height_fails(cells, tmp_path):
    drawn(cells, "bbs_inv_1", 2, PLAN.height + PLAN.track_pitch)
    with pytest.raises(arrangement.ArrangementError, match="bbs_inv_1: the boundary"):
        arrangement.write(CASE, cells, PLAN, tmp_path / "out")


@pytest.mark.parametrize("changes, message", [
    ({"beside": None}, "has no beside"),
    ({"rails": ["VDD", "VCC"]}, "unknown rails VCC"),
    ({"orders": []}, "orders is not a list of names"),
    ({"tap": ["bbs_tap"]}, "tap is not one cell's name"),
])
def test_a_garbled_case_fails(tmp_path, changes, message):
    with pytest.raises(arrangement.ArrangementError, match=message):
        arrangement.read_case(case(tmp_path, **changes))


def test_an_unreadable_case_fails(tmp_path):
    path = tmp_path / "case.yaml"
    path.write_text("tap: [bbs_tap\n")
    with pytest.raises(arrangement.ArrangementError, match="cannot read the arrangement case"):
        arrangement.read_case(path)
    with pytest.raises(arrangement.ArrangementError, match="cannot read the arrangement case"):
        arrangement.read_case(tmp_path / "missing.yaml")
