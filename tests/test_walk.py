"""The walk on synthetic delay models, where the optimum is known."""

import itertools
from decimal import Decimal

import pytest

from bbs import build, logic, rules, sizing, sweep, template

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
                       if chain == sizing.longest(STAGES[0].chains(kind)))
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
        chosen, status, counts, _ = sweep.walk(STAGES, PLAN, BOUND, falling, pairs=PAIRS[::order])
        assert status == "meets_bound"
        assert counts["evaluations"] <= sweep.LIMIT
        found.append((chosen.ratio, chosen.scale, chosen.total))
    assert found[0] == found[1]

    # Bisection stops within a grid step of each top width, which the taper grows.
    assert found[0][2] >= best.total - PLAN.grid * len(best.widths)
    assert found[0][2] <= best.total + 2 * PLAN.grid * len(best.widths)


def test_limit_is_reported():
    chosen, status, counts, _ = sweep.walk(STAGES, PLAN, BOUND, falling, limit=20)
    assert counts["evaluations"] == 20
    assert status == "search_incomplete"
    assert sweep.meets(chosen, BOUND)


def test_no_pair_meeting_the_bound_gives_the_fastest():
    def slow(candidates):
        return [{"tt": 2.0 + 1 / c.total, "ss": 3.0 + 1 / c.total} for c in candidates]
    chosen, status, counts, seen = sweep.walk(STAGES, PLAN, BOUND, slow)
    assert status == "misses_bound"
    folds = len(sweep.arrangements(STAGES))
    # The widest candidate of each arrangement is also its first pair at level 1.
    assert counts == {"evaluations": folds * (len(PAIRS) * len(sweep.COARSE) - 1), "widest": folds,
                      "arrangements": folds, "left_out": []}
    assert chosen.total == max(c.total for c in seen)


def test_widths_are_clamped_and_snapped():
    widths = sweep.widths(STAGES, 1.75, 0.5, {"Y": {"nmos": Decimal(151), "pmos": Decimal(333)}}, PLAN)
    assert all(w >= PLAN.rules["Act.a"] and w % PLAN.grid == 0 for w in widths.values())
    assert sweep.widths(STAGES, 2.0, 1.0, {"Y": {"nmos": Decimal(500), "pmos": Decimal(700)}}, PLAN) is None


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


def split(candidate):
    """The PMOS top of the critical chain over the NMOS top."""
    nmos = candidate.widths[("Y", "nmos", sizing.longest(STAGES[0].chains("nmos")), 0)]
    pmos = candidate.widths[("Y", "pmos", sizing.longest(STAGES[0].chains("pmos")), 0)]
    return pmos / nmos


@pytest.mark.xfail(strict=True, reason="listed miss: the walk keeps the rows' NMOS to PMOS split of 1.5, "
                   "so a delay that meets only at another split is never found")
def test_minimum_at_another_split_is_found():
    """Delay falls as the PMOS top grows against the NMOS top, which loads the output
    on the rising edge, and meets from a split of 3. PMOS at 1.05 um over NMOS at
    0.35 um fits both rows."""
    def balanced(candidates):
        return [{"tt": 3 / float(split(c)), "ss": 4.5 / float(split(c))} for c in candidates]
    chosen, status, _, seen = sweep.walk(STAGES, PLAN, BOUND, balanced)
    # The split moves only by snapping and clamping.
    assert max(split(c) for c in seen) < Decimal("1.6")
    assert status == "meets_bound" and split(chosen) >= 3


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


HALF = logic.stages(build.description("bbs_ha0_1"))


def two_stages(inner, outer, function):
    """A cell of two stages, X driving Y, each its own level group."""
    return logic.stages({"name": "two", "pins": {"A": "input", "B": "input", "Y": "output"},
                         "function": {"Y": function},
                         "stages": [{"output": "X", "function": inner}, {"output": "Y", "function": outer}]})


# A NAND stage inside and at the output. A stage's least level at r = 1.5 is 0.256 where
# its NMOS chain has two devices and 0.170 where it has one. At r = 2.0 the NAND's PMOS
# top is 450 nm at its least level, so each need below lies above that.
NAND_FIRST = two_stages("!(A * B)", "!X", "A * B")
NAND_LAST = two_stages("!A", "!(X * B)", "!(!A * B)")


def top(candidate, stage):
    """The PMOS top width of a stage's critical chain, of one finger, in nm."""
    chain = sizing.longest(stage.chains("pmos"))
    return candidate.widths[(stage.output, "pmos", chain, 0)] / (candidate.fingers or {}).get(stage.output, 1)


def stepped(stages, needs):
    """Each group meets the bound once the PMOS top of each of its stages reaches its
    need in nm, whatever the others do."""
    def evaluate(candidates):
        results = []
        for candidate in candidates:
            delay = max(needs[sweep.group_of(stage)] / top(candidate, stage) for stage in stages)
            results.append({"tt": delay, "ss": 1.5 * delay})
        return results
    return evaluate


def passed(seen):
    """The candidates of the stage pass, where the groups' levels differ."""
    return [candidate for candidate in seen if len(set(candidate.level.values())) > 1]


def test_half_adder_has_three_level_groups():
    assert sweep.groups(HALF) == ["CO", "S", "inverters"]
    candidate = sweep.at_level(HALF, 1.5, 0.75, {"CO": Decimal(1), "S": Decimal("0.5"),
                                                 "inverters": Decimal("0.3")}, PLAN)
    # Both inverters at 0.3 of 1.32 um, snapped, and CO's two-device chain from its own top.
    assert [stage.output for stage in HALF] == ["A_n", "B_n", "S", "CO"]
    assert top(candidate, HALF[0]) == top(candidate, HALF[1]) == 395
    assert top(candidate, HALF[3]) == 880


def test_stage_output_ending_like_an_inverted_literal_is_its_own_group():
    renamed = [logic.Stage("Q_n", stage.inputs, stage.nmos, stage.pmos) if stage.output == "X" else stage
               for stage in NAND_FIRST]
    assert sweep.groups(renamed) == ["Y", "Q_n"]


HALF_NEEDS = {"inverters": 400, "S": 300, "CO": 500}


def test_three_stage_levels_and_twelve_pairs_end_under_the_limit():
    assert len(sweep.pairs_of(HALF)) == 12
    chosen, status, counts, seen = sweep.walk(HALF, PLAN, BOUND, stepped(HALF, HALF_NEEDS))
    assert status == "meets_bound"
    assert counts["evaluations"] < sweep.LIMIT
    assert counts["widest"] == len(sweep.arrangements(HALF)) == 16
    assert counts["arrangements"] == 1
    assert sorted(chosen.level) == ["CO", "S", "inverters"]

    # Each group ends within 20 nm of its need, and the pass takes at most 8 a group.
    for stage in HALF:
        assert HALF_NEEDS[sweep.group_of(stage)] <= top(chosen, stage) <= HALF_NEEDS[sweep.group_of(stage)] + 20
    assert len({candidate.key() for candidate in passed(seen)}) <= 8 * 3


@pytest.mark.parametrize("stages", [NAND_FIRST, NAND_LAST], ids=["nand_inner", "nand_outer"])
@pytest.mark.parametrize("needs", [{"X": 700, "Y": 500}, {"X": 500, "Y": 700}], ids=["x_wider", "y_wider"])
def test_stage_pass_ends_near_each_need_in_both_orders(stages, needs):
    chosen, status, counts, seen = sweep.walk(stages, PLAN, BOUND, stepped(stages, needs))
    assert status == "meets_bound" and counts["evaluations"] < sweep.LIMIT
    least = {group: sweep.least_level(stages, chosen.ratio, PLAN, group) for group in ("X", "Y")}
    assert least["X"] != least["Y"]
    for stage in stages:
        assert needs[stage.output] <= top(chosen, stage) <= needs[stage.output] + 20
    assert chosen.level["X"] != chosen.level["Y"]


@pytest.mark.parametrize("clamped", ["Y", "X"], ids=["first_in_pass", "last_in_pass"])
def test_group_that_meets_at_its_least_level_takes_it_without_bisection(clamped):
    needs = {"X": 600, "Y": 600, clamped: 0}
    chosen, status, _, seen = sweep.walk(NAND_FIRST, PLAN, BOUND, stepped(NAND_FIRST, needs))
    assert status == "meets_bound"
    least = sweep.least_level(NAND_FIRST, chosen.ratio, PLAN, clamped)
    assert chosen.level[clamped] == least

    # The pass moves the clamped group to its least level and to nothing between.
    best = sweep.select([candidate for candidate in seen if candidate not in passed(seen)], BOUND)
    assert {candidate.level[clamped] for candidate in passed(seen)} - {best.level[clamped]} == {least}


def test_limit_just_past_the_walk_stops_it():
    evaluate = stepped(HALF, HALF_NEEDS)
    _, _, counts, _ = sweep.walk(HALF, PLAN, BOUND, evaluate)
    needed = counts["evaluations"]
    chosen, status, counts, _ = sweep.walk(HALF, PLAN, BOUND, evaluate, limit=needed)
    assert status == "meets_bound" and counts["evaluations"] == needed
    chosen, status, counts, _ = sweep.walk(HALF, PLAN, BOUND, evaluate, limit=needed - 1)
    assert status == "search_incomplete" and counts["evaluations"] == needed - 1
    assert sweep.meets(chosen, BOUND)


def test_widest_candidates_are_counted_apart_from_the_limit():
    def slow(candidates):
        return [{"tt": 2.0 + 1 / c.total, "ss": 3.0 + 1 / c.total} for c in candidates]
    chosen, status, counts, seen = sweep.walk(HALF, PLAN, BOUND, slow)
    assert status == "search_incomplete"
    # 35 evaluations an arrangement past the widest, and 6 of the speed pass, so the
    # fifth is cut short and the eleven after it are left out.
    assert counts["evaluations"] == sweep.LIMIT and counts["widest"] == 16 and counts["arrangements"] == 5
    assert len(counts["left_out"]) == 11
    assert len({candidate.key() for candidate in seen if candidate.delays}) == sweep.LIMIT + 16
    assert chosen is sweep.fastest(seen, BOUND)


SLOW_PER_ARRANGEMENT = 41


@pytest.mark.parametrize("limit, status, walked, left_out", [
    (16 * SLOW_PER_ARRANGEMENT, "misses_bound", 16, 0),
    (16 * SLOW_PER_ARRANGEMENT - 1, "search_incomplete", 16, 0),
    (4 * SLOW_PER_ARRANGEMENT, "search_incomplete", 5, 11),
    (4 * SLOW_PER_ARRANGEMENT + 1, "search_incomplete", 5, 11),
    (3 * SLOW_PER_ARRANGEMENT, "search_incomplete", 4, 12),
], ids=["every_arrangement", "one_short", "at_fourth", "past_fourth", "at_third"])
def test_a_walk_that_misses_is_marked_by_whether_the_limit_cut_it(limit, status, walked, left_out):
    def slow(candidates):
        return [{"tt": 2.0 + 1 / c.total, "ss": 3.0 + 1 / c.total} for c in candidates]
    chosen, found, counts, seen = sweep.walk(HALF, PLAN, BOUND, slow, limit=limit)
    assert (found, counts["arrangements"], len(counts["left_out"])) == (status, walked, left_out)
    assert chosen is sweep.fastest(seen, BOUND)
    walked_folds = {sweep.arrangement_of(c) for c in seen if c.delays and c not in seen[:16]}
    assert not walked_folds & {tuple(sorted(f.items())) for f in counts["left_out"]}


def test_ceiling_scales_the_levels_of_its_arrangement():
    asked = []

    def ceiling(fingers, widest_at):
        widest = widest_at(Decimal(1))
        asked.append((fingers, widest.ratio, widest.scale, widest.level))
        return Decimal("0.5") if fingers == {"Y": 1} else Decimal(1)

    def slow(candidates):
        return [{"tt": 2.0 + 1 / c.total, "ss": 3.0 + 1 / c.total} for c in candidates]
    _, _, _, seen = sweep.walk(STAGES, PLAN, BOUND, slow, ceiling=ceiling)
    assert asked == [({"Y": 1}, 1.25, 1.0, {"Y": Decimal(1)}), ({"Y": 2}, 1.25, 1.0, {"Y": Decimal(1)})]
    # The widest at level 1 gives the order of the arrangements, and the walk of the
    # first stays at or under its ceiling.
    levels = {sweep.shared(candidate) for candidate in seen if candidate.fingers == {"Y": 1}}
    assert levels == {Decimal(1), Decimal("0.5"), Decimal("0.375"), Decimal("0.25")}
    levels = {sweep.shared(candidate) for candidate in seen if candidate.fingers == {"Y": 2}}
    assert levels == set(sweep.COARSE)


@pytest.mark.parametrize("value", [Decimal(0), Decimal(1)])
def test_ceiling_at_either_end_is_taken(value):
    _, status, counts, seen = sweep.walk(STAGES, PLAN, BOUND, falling, ceiling=lambda fingers, widest_at: value)
    assert counts["widest"] == 2
    # An arrangement that does not draw at all is passed over.
    assert (counts["evaluations"] == 0) == (value == 0)
    assert counts["arrangements"] == (2 if value == 0 else 1)


def test_the_ceiling_is_asked_only_of_arrangements_walked():
    asked = []

    def ceiling(fingers, widest_at):
        asked.append(fingers)
        return Decimal(1)
    _, status, counts, _ = sweep.walk(STAGES, PLAN, BOUND, drawn, ceiling=ceiling)
    assert status == "meets_bound" and counts["arrangements"] == 1
    assert asked == [{"Y": 1}]


@pytest.mark.parametrize("value", [Decimal("1.01"), Decimal("-0.01"), Decimal("NaN"), 0.5, None])
def test_garbled_ceiling_fails(value):
    with pytest.raises(sweep.SweepError, match="ceiling"):
        sweep.walk(STAGES, PLAN, BOUND, falling, ceiling=lambda fingers, widest_at: value)


@pytest.mark.parametrize("level", [
    {"CO": Decimal(1), "S": Decimal(1)},
    {"CO": Decimal(1), "S": Decimal(1), "inverters": Decimal(1), "Y": Decimal(1)},
    {"CO": Decimal(1), "S": Decimal("1.01"), "inverters": Decimal(1)},
    {"CO": Decimal(1), "S": Decimal("-0.01"), "inverters": Decimal(1)},
    {"CO": Decimal(1), "S": "1", "inverters": Decimal(1)},
    {"CO": Decimal(1), "S": Decimal("NaN"), "inverters": Decimal(1)},
], ids=["missing", "extra", "above", "under", "text", "nan"])
def test_garbled_levels_fail(level):
    with pytest.raises(sweep.SweepError, match="level"):
        sweep.at_level(HALF, 1.5, 0.75, level, PLAN)


def test_evaluator_that_loses_a_result_fails():
    with pytest.raises(sweep.SweepError, match="results"):
        sweep.walk(STAGES, PLAN, BOUND, lambda candidates: falling(candidates)[1:])


def test_limit_under_the_arrangements_still_takes_every_widest_candidate():
    chosen, status, counts, seen = sweep.walk(HALF, PLAN, BOUND, stepped(HALF, HALF_NEEDS), limit=5)
    assert status == "search_incomplete"
    assert counts == {"evaluations": 5, "widest": 16, "arrangements": 1, "left_out": []}
    assert sum(candidate.delays is not None for candidate in seen[:16]) == 16


def test_widest_candidate_of_another_arrangement_does_not_end_the_walk():
    def folded(candidates):
        # 1.6 um of PMOS at the top of the critical chain, two fingers.
        results = []
        for candidate in candidates:
            delay = 1600 / candidate.widths[("Y", "pmos", sizing.longest(STAGES[0].chains("pmos")), 0)]
            results.append({"tt": delay, "ss": 1.5 * delay})
        return results
    chosen, status, counts, _ = sweep.walk(STAGES, PLAN, BOUND, folded)
    assert status == "meets_bound" and counts["arrangements"] == 2
    assert chosen.fingers == {"Y": 2} and sweep.shared(chosen) < 1
    top = chosen.widths[("Y", "pmos", sizing.longest(STAGES[0].chains("pmos")), 0)]
    assert 1600 <= top <= 1600 + 2 * PLAN.grid


@pytest.mark.xfail(strict=True, reason="listed miss: each arrangement that misses the bound costs 41 "
                   "evaluations of the limit, 35 in the coarse walk and 6 in the speed pass, so the limit "
                   "cuts the walk in its fifth arrangement and a cell whose first passing arrangement comes "
                   "later is marked search_incomplete")
def test_late_passing_arrangement_ends_under_the_limit():
    def folded_inverters(candidates):
        # The inverters meet only with 1.8 um of PMOS, two fingers.
        results = []
        for candidate in candidates:
            inverters = min(candidate.widths[(stage.output, "pmos", 0, 0)] for stage in HALF[:2])
            delay = max(1800 / inverters, *(HALF_NEEDS[stage.output] / top(candidate, stage) for stage in HALF[2:]))
            results.append({"tt": delay, "ss": 1.5 * delay})
        return results
    chosen, status, counts, _ = sweep.walk(HALF, PLAN, BOUND, folded_inverters)
    assert status == "meets_bound" and counts["evaluations"] < sweep.LIMIT
    assert chosen.fingers == {"A_n": 2, "B_n": 2, "S": 1, "CO": 1}


@pytest.mark.parametrize("order", [1, -1])
def test_speed_pass_lowers_a_group_that_loads_the_cell(order):
    """No pair meets the bound. The inverters at half their widest are fastest, as they
    load the input less, and the speed pass finds that whichever order the pairs come."""
    def loaded(candidates):
        results = []
        for candidate in candidates:
            delay = 2.0 + abs(float(candidate.level["inverters"]) - 0.5) - 0.1 * float(candidate.level["S"])
            results.append({f"{output} {corner}": delay * factor for output in ("S", "CO")
                            for corner, factor in (("tt", 1.0), ("ss", 1.5))})
        return results
    bound = {f"{output} {corner}": factor for output in ("S", "CO")
             for corner, factor in (("tt", 1.0), ("ss", 1.5))}
    pairs = list(itertools.product(sweep.RATIOS, sweep.SCALES))[::order]
    chosen, status, _, seen = sweep.walk(HALF, PLAN, bound, loaded, pairs=pairs,
                                         folds=[dict.fromkeys([s.output for s in HALF], 1)])
    assert status == "misses_bound"
    assert chosen.level["inverters"] == Decimal("0.5") and chosen.level["S"] == 1
    assert min(c.worst(bound) for c in seen if c.delays) == chosen.worst(bound)
