from pathlib import Path

import pytest

from bbs import build, layout, template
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


def drawing():
    return layout.Drawing("case", PLAN, 3)


def test_landing_on_the_pin_when_it_is_free():
    x, y = PLAN.track_x(1), PLAN.track_y(3)
    shapes = {"A": [Box(x - WIDE, y - 300, x + WIDE, y + 300)]}
    box = layout.landing(drawing(), "A", shapes)
    assert box == Box(x - WIDE, y - LONG, x + WIDE, y + LONG)


@pytest.mark.parametrize("gap, found", [(PLAN.rules["M1.b"], True), (PLAN.rules["M1.b"] - PLAN.grid, False)])
def test_landing_keeps_m1b_from_other_nets(gap, found):
    x, y = PLAN.track_x(1), PLAN.track_y(3)
    pin = Box(x - WIDE, y - LONG, x + WIDE, y + LONG)
    shapes = {"A": [pin],
              # A wall of another net to the right of every landing on this track
              "B": [Box(x + WIDE + gap, 0, x + WIDE + gap + 160, PLAN.height)],
              "C": [Box(x - LONG - gap - 160, 0, x - LONG - gap, PLAN.height)]}
    box = layout.landing(drawing(), "A", shapes)
    assert (box is not None) == found


def test_landing_needs_the_net_metal():
    assert layout.landing(drawing(), "A", {"B": [Box(0, 0, 100, 100)]}) is None


@pytest.mark.parametrize("a, b, space, result", [
    (Box(0, 0, 100, 100), Box(280, 0, 380, 100), 180, False),
    (Box(280, 0, 380, 100), Box(0, 0, 100, 100), 180, False),
    (Box(0, 0, 100, 100), Box(275, 0, 375, 100), 180, True),
    (Box(275, 0, 375, 100), Box(0, 0, 100, 100), 180, True),
    (Box(0, 0, 100, 100), Box(100, 50, 200, 150), 0, True),
    (Box(0, 0, 100, 100), Box(105, 50, 200, 150), 0, False),
])
def test_near(a, b, space, result):
    assert layout.near(a, b, space) == result
