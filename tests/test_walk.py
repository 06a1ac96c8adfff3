"""The walk on synthetic delay models, where the optimum is known."""

import itertools
from decimal import Decimal

import pytest

from bbs import build, logic, rules, sweep, template

PLAN = template.load(table=rules.load())
STAGES = logic.stages(build.description("bbs_csc0_1"))
BOUND = {"tt": 1.0, "ss": 1.5}
PAIRS = list(itertools.product(sweep.RATIOS, sweep.SCALES))


def falling(candidates):
    """Delay falls as the devices of the critical chains widen, and the other chains
    load the output. The bound is met from a known width on."""
    results = []
    for candidate in candidates:
        critical = sum(w for (stage, kind, chain, position), w in candidate.widths.items()
                       if chain == sweep.critical(STAGES[0].chains(kind)))
        others = candidate.total - critical
        delay = 2000 / critical * (1 + others / 4000)
        results.append({"tt": delay, "ss": 1.5 * delay})
    return results


def optimum():
    """The least total width that meets the bound, over every pair and level on a
    fine grid."""
    best = None
    for ratio, scale in PAIRS:
        low = sweep.least_level(STAGES, ratio, PLAN)
        for step in range(0, 401):
            level = low + (1 - low) * Decimal(step) / 400
            candidate = sweep.at_level(STAGES, ratio, scale, level, PLAN)
            candidate.delays = falling([candidate])[0]
            if sweep.meets(candidate, BOUND) and (best is None or candidate.total < best.total):
                best = candidate
    return best


def test_walk_finds_the_optimum_in_both_orders():
    best = optimum()
    found = []
    for order in (1, -1):
        chosen, status, count, _ = sweep.walk(STAGES, PLAN, BOUND, falling, pairs=PAIRS[::order])
        assert status == "meets_bound"
        assert count <= sweep.LIMIT
        found.append((chosen.ratio, chosen.scale, chosen.total))
    assert found[0] == found[1]

    # Bisection stops within a grid step of each top width, which the taper grows.
    assert found[0][2] >= best.total - PLAN.grid * len(best.widths)
    assert found[0][2] <= best.total + 2 * PLAN.grid * len(best.widths)


def test_limit_is_reported():
    chosen, status, count, _ = sweep.walk(STAGES, PLAN, BOUND, falling, limit=20)
    assert count == 20
    assert status == "search_incomplete"
    assert sweep.meets(chosen, BOUND)


def test_no_pair_meeting_the_bound_gives_the_fastest():
    def slow(candidates):
        return [{"tt": 2.0 + 1 / c.total, "ss": 3.0 + 1 / c.total} for c in candidates]
    chosen, status, count, seen = sweep.walk(STAGES, PLAN, BOUND, slow)
    assert status == "misses_bound"
    assert count == len(sweep.arrangements(STAGES)) * len(PAIRS) * len(sweep.COARSE)
    assert chosen.total == max(c.total for c in seen)


def test_widths_are_clamped_and_snapped():
    widths = sweep.widths(STAGES, 1.75, 0.5, {"nmos": Decimal(151), "pmos": Decimal(333)}, PLAN)
    assert all(w >= PLAN.rules["Act.a"] and w % PLAN.grid == 0 for w in widths.values())
    assert sweep.widths(STAGES, 2.0, 1.0, {"nmos": Decimal(500), "pmos": Decimal(700)}, PLAN) is None


def test_interior_minimum():
    """Delay with a minimum inside the range: the widest candidate misses the bound
    while a narrower one meets it."""
    def interior(candidates):
        results = []
        for candidate in candidates:
            total = candidate.total
            delay = 0.8 + ((total - 3000) / 3000) ** 2
            results.append({"tt": delay, "ss": 1.5 * delay})
        return results
    chosen, status, _, _ = sweep.walk(STAGES, PLAN, BOUND, interior)
    assert status == "meets_bound"
    assert sweep.meets(chosen, BOUND) and chosen.total < 3000


def drawn(candidates):
    """falling, with a site count that grows by three for each folded stage."""
    for candidate in candidates:
        candidate.sites = 6 + 3 * sum(count > 1 for count in (candidate.fingers or {}).values())
    return falling(candidates)


def one_finger_best():
    """The least delay of one finger, at its widest."""
    return min(falling([sweep.at_level(STAGES, r, s, Decimal(1), PLAN)])[0]["tt"] for r, s in PAIRS)


@pytest.mark.parametrize("order", [1, -1])
def test_walk_folds_where_one_finger_cannot_meet_the_bound(order):
    tight = {"tt": 0.9 * one_finger_best(), "ss": 1.5 * 0.9 * one_finger_best()}
    folds = sweep.arrangements(STAGES)[::order]
    chosen, status, _, seen = sweep.walk(STAGES, PLAN, tight, drawn, folds=folds)
    assert status == "meets_bound"
    assert chosen.fingers == {"Y": 2} and chosen.sites == 9
    assert any(c.fingers == {"Y": 1} and c.delays for c in seen)


@pytest.mark.parametrize("order", [1, -1])
def test_walk_keeps_one_finger_where_it_meets_the_bound(order):
    folds = sweep.arrangements(STAGES)[::order]
    chosen, status, _, seen = sweep.walk(STAGES, PLAN, BOUND, drawn, folds=folds)
    assert status == "meets_bound"
    assert chosen.fingers == {"Y": 1} and chosen.sites == 6
    # Only the widest folded candidate is evaluated, for its site count.
    assert sum(c.fingers == {"Y": 2} for c in seen) == 1


def test_folded_widths_are_whole_fingers():
    candidate = sweep.at_level(STAGES, 1.5, 0.75, Decimal("0.6"), PLAN, {"Y": 2})
    single = sweep.at_level(STAGES, 1.5, 0.75, Decimal("0.6"), PLAN, {"Y": 1})
    assert candidate.widths == {key: 2 * width for key, width in single.widths.items()}


def test_an_inverter_uses_no_ratio_or_scale():
    stages = logic.stages(build.description("bbs_inv_1"))
    assert sweep.used(stages) == (False, False)
    assert sweep.pairs_of(stages) == [(None, None)]
    assert sweep.used(STAGES) == (True, True)
    assert sweep.pairs_of(STAGES) == PAIRS
