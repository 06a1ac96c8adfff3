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
        assert counts["evaluations"] <= sweep.limit_of(STAGES, PAIRS, PLAN, 2, 2)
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
                      "arrangements": folds, "fine": 0, "left_out": []}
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
    # The folded arrangement has its coarse walk, where every pair meets at level 1, and
    # no fine walk, as its 9 sites cannot beat 6.
    folded = {c.key() for c in seen if c.fingers == {"Y": 2}}
    assert len(folded) == len(PAIRS)
    assert all(sweep.shared(c) == 1 for c in seen if c.fingers == {"Y": 2})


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
    assert counts["evaluations"] <= sweep.limit_of(HALF, sweep.pairs_of(HALF), PLAN, 16, counts["fine"])
    assert counts["widest"] == len(sweep.arrangements(HALF)) == 16
    assert counts["arrangements"] == 16
    assert sorted(chosen.level) == ["CO", "S", "inverters"]

    # Each group ends within 20 nm of its need, and the pass takes at most 8 a group.
    for stage in HALF:
        assert HALF_NEEDS[sweep.group_of(stage)] <= top(chosen, stage) <= HALF_NEEDS[sweep.group_of(stage)] + 20
    for fingers in sweep.arrangements(HALF):
        own = {candidate.key() for candidate in passed(seen) if candidate.fingers == fingers}
        assert len(own) <= 8 * 3


@pytest.mark.parametrize("stages", [NAND_FIRST, NAND_LAST], ids=["nand_inner", "nand_outer"])
@pytest.mark.parametrize("needs", [{"X": 700, "Y": 500}, {"X": 500, "Y": 700}], ids=["x_wider", "y_wider"])
def test_stage_pass_ends_near_each_need_in_both_orders(stages, needs):
    chosen, status, counts, seen = sweep.walk(stages, PLAN, BOUND, stepped(stages, needs))
    pairs = sweep.pairs_of(stages)
    assert status == "meets_bound"
    assert counts["evaluations"] <= sweep.limit_of(stages, pairs, PLAN, 4, counts["fine"])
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
    assert status == "misses_bound"
    # 35 evaluations an arrangement past the widest, and 6 of the speed pass, for each of
    # the 16 arrangements.
    assert counts["evaluations"] == 16 * 41 and counts["widest"] == 16 and counts["arrangements"] == 16
    assert counts["left_out"] == [] and counts["fine"] == 0
    assert len({candidate.key() for candidate in seen if candidate.delays}) == 16 * 41 + 16
    assert chosen is sweep.fastest(seen, BOUND)


SLOW_PER_ARRANGEMENT = 41


# A stated count cuts the walk. Every arrangement that the count stops short is left
# out, the one that it cuts in its coarse walk too.
@pytest.mark.parametrize("limit, status, walked, left_out", [
    (16 * SLOW_PER_ARRANGEMENT, "misses_bound", 16, 0),
    (16 * SLOW_PER_ARRANGEMENT - 1, "search_incomplete", 16, 1),
    (4 * SLOW_PER_ARRANGEMENT, "search_incomplete", 4, 12),
    (4 * SLOW_PER_ARRANGEMENT + 1, "search_incomplete", 5, 12),
    (3 * SLOW_PER_ARRANGEMENT, "search_incomplete", 3, 13),
], ids=["every_arrangement", "one_short", "at_fourth", "past_fourth", "at_third"])
def test_a_walk_that_misses_is_marked_by_whether_the_limit_cut_it(limit, status, walked, left_out):
    def slow(candidates):
        return [{"tt": 2.0 + 1 / c.total, "ss": 3.0 + 1 / c.total} for c in candidates]
    chosen, found, counts, seen = sweep.walk(HALF, PLAN, BOUND, slow, limit=limit)
    assert (found, counts["arrangements"], len(counts["left_out"])) == (status, walked, left_out)
    assert chosen is sweep.fastest(seen, BOUND)
    assert {entry["stopped_by"] for entry in counts["left_out"]} <= {"limit"}
    complete = {sweep.arrangement_of(c) for c in seen if c.delays and c not in seen[:16]}
    if left_out:
        cut = tuple(sorted(counts["left_out"][0]["fingers"].items()))
        complete -= {cut}
    assert not complete & {tuple(sorted(entry["fingers"].items())) for entry in counts["left_out"]}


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
    assert counts["widest"] == 2 and counts["arrangements"] == 2
    # An arrangement that does not draw at all stops short, and marks the walk.
    assert (counts["evaluations"] == 0) == (value == 0)
    assert (status == "search_incomplete") == (value == 0)
    if value == 0:
        assert counts["left_out"] == [{"fingers": {"Y": 1}, "stopped_by": "no wiring"},
                                      {"fingers": {"Y": 2}, "stopped_by": "no wiring"}]


def test_the_ceiling_is_asked_only_of_arrangements_walked():
    asked = []

    def ceiling(fingers, widest_at):
        asked.append(fingers)
        return Decimal(1)
    _, status, counts, _ = sweep.walk(STAGES, PLAN, BOUND, drawn, ceiling=ceiling)
    assert status == "meets_bound" and counts["arrangements"] == 2
    assert asked == [{"Y": 1}, {"Y": 2}]

    # A stated count that cuts the walk in its first arrangement asks no more.
    asked.clear()
    _, status, counts, _ = sweep.walk(STAGES, PLAN, BOUND, drawn, ceiling=ceiling, limit=3)
    assert status == "search_incomplete" and asked == [{"Y": 1}]
    assert counts["left_out"] == [{"fingers": {"Y": 1}, "stopped_by": "limit"},
                                  {"fingers": {"Y": 2}, "stopped_by": "limit"}]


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
    assert counts["evaluations"] == 5 and counts["widest"] == 16 and counts["arrangements"] == 1
    assert len(counts["left_out"]) == 16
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
    assert status == "meets_bound" and counts["arrangements"] == 16
    assert counts["evaluations"] <= sweep.limit_of(HALF, sweep.pairs_of(HALF), PLAN, 16, counts["fine"])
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


# The walk's limit from the cell
def test_the_limit_of_sixteen_arrangements_of_three_groups():
    # A coarse walk is 12 pairs at 3 levels less the widest candidate, and 2 levels of the
    # speed pass for each of 3 groups: 41. A fine walk is each pair's least level and 8
    # halvings of its span of the 1.32 um widest top to 5 nm, 12 x 9 = 108, and each
    # group's least level and 6 halvings to 20 nm, 3 x 7 = 21: 129.
    pairs = sweep.pairs_of(HALF)
    assert sweep.coarse_count(HALF, pairs) == 41
    assert sweep.fine_count(HALF, pairs, PLAN) == 129
    assert [sweep.limit_of(HALF, pairs, PLAN, 16, fine) for fine in (0, 1, 4)] == [672, 801, 1188]


def test_a_sweep_is_cut_only_past_two_hours_on_eight_cores():
    # 800 candidates at 72 s on eight cores take 7,200 s.
    assert sweep.stated_cut(800, 72) is None
    assert sweep.stated_cut(801, 72) == sweep.CUT
    assert sweep.stated_cut(800, 72.01) == sweep.CUT


@pytest.mark.parametrize("limit, seconds", [(0, 60), (801, 0), (801, -1), (None, 60), (801, "60"), (True, 60)])
def test_a_garbled_projection_fails(limit, seconds):
    with pytest.raises(sweep.SweepError, match="not a positive number"):
        sweep.stated_cut(limit, seconds)


def slow_half(candidates):
    return [{"tt": 2.0 + 1 / c.total, "ss": 3.0 + 1 / c.total} for c in candidates]


@pytest.mark.parametrize("stated, status, evaluations", [
    (None, "misses_bound", 16 * 41),
    (16 * 41, "misses_bound", 16 * 41),
    (16 * 41 - 1, "search_incomplete", 16 * 41 - 1),
    (100, "search_incomplete", 100),
])
def test_the_cut_is_asked_once_after_the_first_coarse_walk(stated, status, evaluations):
    asked = []

    def cut(limit):
        asked.append(limit)
        return stated
    _, found, counts, _ = sweep.walk(HALF, PLAN, BOUND, slow_half, cut=cut)
    assert asked == [801]
    assert (found, counts["evaluations"]) == (status, evaluations)


def test_a_cut_past_the_first_coarse_walk_leaves_every_other_arrangement_out():
    _, found, counts, _ = sweep.walk(HALF, PLAN, BOUND, slow_half, cut=lambda limit: 10)
    assert found == "search_incomplete" and counts["evaluations"] == 41
    assert counts["arrangements"] == 1 and len(counts["left_out"]) == 15


def test_a_walk_at_its_own_limit_with_four_passing_arrangements():
    """Four arrangements, those that fold both inverters, meet the bound, each with the
    same sites, so each gets its fine walk."""
    def inverters(candidates):
        results = []
        for candidate in candidates:
            candidate.sites = 20
            folded = all(candidate.fingers[stage.output] == 2 for stage in HALF[:2])
            delay = 0.5 if folded else 2.0
            results.append({"tt": delay + 1 / candidate.total, "ss": 1.5 * delay + 1 / candidate.total})
        return results
    chosen, status, counts, _ = sweep.walk(HALF, PLAN, BOUND, inverters)
    assert status == "meets_bound" and counts["fine"] == 4 and counts["arrangements"] == 16
    assert counts["evaluations"] <= sweep.limit_of(HALF, sweep.pairs_of(HALF), PLAN, 16, 4) - 16
    assert chosen.fingers["A_n"] == chosen.fingers["B_n"] == 2

    # A stated count at the walk's own count ends it complete, one under cuts it.
    needed = counts["evaluations"]
    _, status, counts, _ = sweep.walk(HALF, PLAN, BOUND, inverters, limit=needed)
    assert status == "meets_bound" and counts["evaluations"] == needed
    _, status, counts, _ = sweep.walk(HALF, PLAN, BOUND, inverters, limit=needed - 1)
    assert status == "search_incomplete" and len(counts["left_out"]) == 1
    assert counts["left_out"][0]["stopped_by"] == "limit"


def test_an_arrangement_of_more_sites_than_the_best_passing_gets_no_fine_walk():
    def sites_by_fold(candidates):
        results = []
        for candidate in candidates:
            candidate.sites = 10 + sum(count > 1 for count in candidate.fingers.values())
            delay = 0.5
            results.append({"tt": delay + 1 / candidate.total, "ss": 1.5 * delay + 1 / candidate.total})
        return results
    chosen, status, counts, _ = sweep.walk(HALF, PLAN, BOUND, sites_by_fold)
    assert status == "meets_bound" and counts["fine"] == 1
    assert set(chosen.fingers.values()) == {1}


FOLDS = [{"A_n": 1, "B_n": 1, "S": 1, "CO": 1}, {"A_n": 2, "B_n": 1, "S": 1, "CO": 1},
         {"A_n": 1, "B_n": 1, "S": 1, "CO": 2}]


@pytest.mark.parametrize("later", [FOLDS[1:], FOLDS[:0:-1]], ids=["inverter_first", "output_first"])
@pytest.mark.parametrize("arc, first", [({"S", "A_n"}, {"A_n": 2}), ({"CO"}, {"CO": 2})],
                         ids=["through_the_inverter", "output_only"])
def test_the_arrangement_that_folds_the_worst_arc_is_walked_first(later, arc, first):
    _, status, counts, seen = sweep.walk(HALF, PLAN, BOUND, slow_half, folds=[FOLDS[0]] + later,
                                         arc=lambda candidate: arc)
    assert status == "misses_bound" and counts["arrangements"] == 3

    # The widest candidates come first, and the fastest of them gives the first worst arc.
    # The coarse walks follow, the one that folds the arc first and the rest by fingers.
    walked = []
    for candidate in seen[3:]:
        if sweep.arrangement_of(candidate) not in walked:
            walked.append(sweep.arrangement_of(candidate))
    folding = {**FOLDS[0], **first}
    other = next(fingers for fingers in FOLDS[1:] if fingers != folding)
    assert [dict(arrangement) for arrangement in walked] == [folding, FOLDS[0], other]


def test_the_worst_arc_is_of_the_greatest_share_in_both_orders():
    candidate = sweep.at_level(HALF, 1.5, 0.75, Decimal("0.5"), PLAN)
    labels = {"S tt": "A -> S, A rising, B=0", "CO tt": "B -> CO, B falling, A=1"}
    bound = {"S tt": 1.0, "CO tt": 0.5}
    for delays, stages in (({"S tt": 1.2, "CO tt": 0.55}, {"S", "A_n"}), ({"S tt": 1.05, "CO tt": 0.6}, {"CO", "B_n"})):
        for order in (1, -1):
            candidate.delays = dict(list(delays.items())[::order])
            assert sweep.worst_arc(HALF, candidate, dict(list(bound.items())[::order]), labels) == stages


@pytest.mark.parametrize("labels", [None, {}, {"S tt": "A rising"}, {"S tt": "Q -> S, Q rising, B=0"}],
                         ids=["missing", "empty", "garbled", "unknown_pin"])
def test_a_garbled_worst_case_fails(labels):
    candidate = sweep.at_level(HALF, 1.5, 0.75, Decimal("0.5"), PLAN)
    candidate.delays = {"S tt": 1.2}
    with pytest.raises(sweep.SweepError):
        sweep.worst_arc(HALF, candidate, {"S tt": 1.0}, labels)


def test_the_stages_of_an_arc():
    assert sweep.arc_stages(HALF, "A", "S") == {"S", "A_n"}
    assert sweep.arc_stages(HALF, "B", "CO") == {"CO", "B_n"}
    assert sweep.arc_stages(STAGES, "CI", "Y") == {"Y"}


def test_the_cut_is_asked_after_a_fine_walk_where_the_coarse_walks_evaluate_nothing():
    """An inverter whose every arrangement meets at level 1 evaluates nothing in its coarse
    walks past the widest candidates."""
    stages = logic.stages(build.description("bbs_inv_1"))
    asked = []

    def cut(limit):
        asked.append(limit)
        return None
    _, status, counts, _ = sweep.walk(stages, PLAN, BOUND, lambda c: [{"tt": 0.5, "ss": 0.7} for _ in c], cut=cut)
    assert status == "meets_bound" and counts["fine"] == 2
    assert asked == [sweep.limit_of(stages, [(None, None)], PLAN, 2, 1)]


def test_a_walk_past_its_own_limit_fails(monkeypatch):
    _, status, counts, _ = sweep.walk(STAGES, PLAN, BOUND, drawn)
    assert status == "meets_bound" and counts["fine"] == 1
    fine = counts["evaluations"] - 2 * sweep.coarse_count(STAGES, PAIRS)
    assert 0 < fine <= sweep.fine_count(STAGES, PAIRS, PLAN)

    monkeypatch.setattr(sweep, "fine_count", lambda stages, pairs, template: fine)
    assert sweep.walk(STAGES, PLAN, BOUND, drawn)[1] == "meets_bound"
    monkeypatch.setattr(sweep, "fine_count", lambda stages, pairs, template: fine - 1)
    with pytest.raises(sweep.SweepError, match="past its own limit for 1 fine walks"):
        sweep.walk(STAGES, PLAN, BOUND, drawn)
