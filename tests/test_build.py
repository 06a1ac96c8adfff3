import pytest

from bbs import build, layout, rules, template

PLAN = template.load(table=rules.load())


def record(*devices):
    return {"cell": "bbs_inv_1", "devices": [
        {"name": name, "type": kind, "chain": 0, "position": 0, "fingers": 1, "width": width}
        for name, kind, width in devices]}


def test_widths_snap_to_the_grid():
    assert build.widths(record(("N0", "nmos", 0.7412), ("P0", "pmos", 1.12)), PLAN) == {
        ("nmos", 0, 0): 740, ("pmos", 0, 0): 1120}


def test_width_at_act_a_passes_and_one_step_below_fails():
    assert build.widths(record(("N0", "nmos", 0.15)), PLAN) == {("nmos", 0, 0): 150}
    with pytest.raises(ValueError, match="N0 is narrower than Act.a"):
        build.widths(record(("N0", "nmos", 0.145)), PLAN)


def test_two_records_for_one_device_fail():
    with pytest.raises(ValueError, match="sizing record has two devices for nmos chain 0 position 0"):
        build.widths(record(("N0", "nmos", 0.74), ("N1", "nmos", 0.5)), PLAN)


def test_missing_description_fails():
    with pytest.raises(FileNotFoundError, match="no cell description cells/bbs_absent_1.yaml"):
        build.description("bbs_absent_1")


@pytest.mark.parametrize("nmos, pmos", [(PLAN.nmos_max, PLAN.pmos_max), (320, 320)])
def test_inverter_draws_up_to_one_finger(nmos, pmos):
    drawing = layout.Drawing("bbs_inv_1", PLAN, 3)
    layout.inverter(drawing, nmos, pmos)


@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="a drain contact needs 0.32 um of diffusion clear of the rail, and "
                          "the drawing has no widened diffusion under contacts yet, so a device "
                          "between Act.a and 0.32 um cannot be drawn")
def test_inverter_draws_at_act_a():
    drawing = layout.Drawing("bbs_inv_1", PLAN, 3)
    layout.inverter(drawing, PLAN.rules["Act.a"], PLAN.rules["Act.a"])


@pytest.mark.parametrize("nmos, pmos", [(PLAN.nmos_max + PLAN.grid, PLAN.pmos_max),
                                        (PLAN.nmos_max, PLAN.pmos_max + PLAN.grid)])
def test_inverter_one_step_past_one_finger_fails(nmos, pmos):
    drawing = layout.Drawing("bbs_inv_1", PLAN, 3)
    with pytest.raises(ValueError, match="device wider than one finger"):
        layout.inverter(drawing, nmos, pmos)
