import pytest

from bbs import build, rules, sizing, template

PLAN = template.load(table=rules.load())
GRID = PLAN.grid
LEAST = PLAN.rules["Act.a"]


def widths(description):
    return {d["name"]: (d["fingers"], d["width"]) for d in sizing.start(description, PLAN)}


def carry(ratio, nmos, pmos):
    description = build.description("bbs_csc0_1")
    description["start"] = {"ratio": ratio, "nmos": nmos, "pmos": pmos}
    return description


def test_carry_box_tapers_by_the_ratio():
    assert widths(carry(1.5, 0.58, 0.88)) == {
        "Y_N00": (1, 0.58), "Y_N01": (1, 0.87), "Y_N10": (1, 0.58),
        "Y_P00": (1, 0.88), "Y_P01": (1, 1.32), "Y_P10": (1, 0.88), "Y_P11": (1, 1.32)}


def test_widths_are_clamped_to_act_a():
    found = widths(carry(1.5, 0.05, 0.09))
    assert found["Y_N00"] == (1, 0.15) and found["Y_N01"] == (1, 0.15)
    assert found["Y_P00"] == (1, 0.15) and found["Y_P01"] == (1, 0.15)


@pytest.mark.parametrize("width, snapped", [(582.4, 580), (582.5, 585), (587.6, 590), (580, 580)])
def test_snap_to_the_grid(width, snapped):
    assert sizing.snap(width, GRID) == snapped


def test_row_maximum_draws_in_one_finger():
    found = widths(carry(1.5, 0.88 / 1.5, 1.32 / 1.5))
    assert found["Y_N01"] == (1, 0.88)
    assert found["Y_N00"][0] == 1


def test_one_step_past_the_row_folds_the_whole_chain():
    found = widths(carry(1.5, 0.59, 0.88))
    assert found["Y_N01"] == (2, 0.89)
    assert found["Y_N00"] == (2, 0.59)
    assert found["Y_N10"] == (1, 0.59)
    assert found["Y_P01"] == (1, 1.32)


def test_fingers_stay_at_act_a():
    count, folded = sizing.fold([200, 1800], 880, LEAST, GRID)
    assert count == 3
    assert folded == [450, 1800]


@pytest.mark.parametrize("start, message", [
    ({"ratio": 1.5, "nmos": 0.5}, "start gives ratio, nmos and pmos"),
    ({"ratio": 0.5, "nmos": 0.5, "pmos": 0.8}, "ratio 0.5 is not a number of 1 or more"),
    ({"ratio": 1.5, "nmos": "wide", "pmos": 0.8}, "nmos width 'wide' is not a positive number"),
    ({"ratio": 1.5, "nmos": 0.5, "pmos": -0.8}, "pmos width -0.8 is not a positive number"),
])
def test_garbled_starting_point_fails(start, message):
    description = build.description("bbs_csc0_1")
    description["start"] = start
    with pytest.raises(ValueError, match=message):
        sizing.start(description, PLAN)


@pytest.mark.parametrize("name", ["bbs_csc0_1"])
def test_committed_starting_record_is_current(name):
    """The committed record equals a fresh start on its own placement, which saves
    the placement search."""
    committed = build.sizing_record(name)
    text = build.starting_record(name, PLAN, committed["placement"])
    assert (build.SIZING / f"{name}.yaml").read_text() == text
