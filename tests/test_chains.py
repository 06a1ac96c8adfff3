from pathlib import Path

import pytest

from bbs import build, template, wiring
from bbs.layout import Box

ROOT = Path(__file__).resolve().parent.parent
PLAN = template.load()
WIDE = PLAN.pad_width // 2
LONG = PLAN.pad_length // 2


def pin_rects(lef, pin):
    rects, inside = [], False
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:2] == ["PIN", pin]:
            inside = True
        elif words[:2] == ["END", pin]:
            inside = False
        elif inside and words[:1] == ["RECT"]:
            rects.append([round(float(v) * 1000) for v in words[1:5]])
    return rects


def holds_landing(rects, sites):
    for k in range(sites):
        for j in range(PLAN.first_pin_track, PLAN.last_pin_track + 1):
            x, y = PLAN.track_x(k), PLAN.track_y(j)
            for half_x, half_y in ((WIDE, LONG), (LONG, WIDE)):
                if any(a <= x - half_x and c >= x + half_x and b <= y - half_y and d >= y + half_y
                       for a, b, c, d in rects):
                    return True
    return False


@pytest.mark.parametrize("pin", ["T0", "CI", "G0", "Y"])
def test_carry_box_pins_hold_a_landing_on_a_pin_track(pin):
    sites = build.sizing_record("bbs_csc0_1")["sites"]
    assert holds_landing(pin_rects(ROOT / "lef" / "bbs_csc0_1.lef", pin), sites)


SPACE = PLAN.rules["M1.b"]
A = Box(0, 0, 100, 100)


@pytest.mark.parametrize("left, right", [(0, 1), (1, 0)])
@pytest.mark.parametrize("other, near", [
    (Box(100 + SPACE, 0, 200 + SPACE, 100), False),
    (Box(100 + SPACE - PLAN.grid, 0, 200 + SPACE - PLAN.grid, 100), True),
    (Box(100 + SPACE, 100 + SPACE, 200 + SPACE, 200 + SPACE), False),
    (Box(100 + SPACE - PLAN.grid, 100 + SPACE - PLAN.grid, 200 + SPACE, 200 + SPACE), True),
    (Box(100, 50, 200, 150), True),
    (Box(50, 50, 150, 150), True),
])
def test_too_near_in_both_orders(left, right, other, near):
    pair = (A, other)
    assert list(wiring.too_near([pair[left]], [pair[right]], SPACE)) == [near]


@pytest.mark.xfail(strict=True, reason="too_near says that it reports touching boxes, "
                                       "but at a spacing of 0 it reports only overlap")
@pytest.mark.parametrize("left, right", [(0, 1), (1, 0)])
def test_touching_boxes_are_too_near_at_no_spacing(left, right):
    pair = (A, Box(100, 50, 200, 150))
    assert list(wiring.too_near([pair[left]], [pair[right]], 0)) == [True]


@pytest.mark.parametrize("left, right", [(0, 1), (1, 0)])
@pytest.mark.parametrize("other, gap_x, gap_y", [
    (Box(275, 0, 375, 100), 175, -100),
    (Box(100, 50, 200, 150), 0, -50),
    (Box(300, 400, 400, 500), 200, 300),
])
def test_gaps_in_both_orders(left, right, other, gap_x, gap_y):
    pair = (A, other)
    found_x, found_y = wiring.gaps([pair[left]], [pair[right]])
    assert (found_x.tolist(), found_y.tolist()) == ([[gap_x]], [[gap_y]])


def test_too_near_picks_each_box():
    boxes = [A, Box(1000, 0, 1100, 100)]
    others = [Box(100 + SPACE - PLAN.grid, 0, 200 + SPACE, 100)]
    assert wiring.too_near(boxes, others, SPACE).tolist() == [True, False]
    assert wiring.too_near(boxes, [], SPACE).tolist() == [False, False]
    assert wiring.too_near([], others, SPACE).tolist() == []
