"""The transient step of the characterisation against half of it, in ngspice on the
netlists that `make lib` extracts."""

import json

import pytest

from bbs import build, liberty

CORNER = liberty.corners()["tt"]


def first_column(case):
    """The points of a case at the least load, from the fastest slew to the slowest."""
    return [(f"s{i}", case, slew, liberty.LOADS[0]) for i, slew in enumerate(liberty.SLEWS)]


def runs(name, cases, folder, monkeypatch, share, slews=len(liberty.SLEWS)):
    monkeypatch.setattr(liberty, "STEPS_PER_RAMP", share)
    cell = build.description(name)
    found = {}
    for index, case in enumerate(cases):
        results, _ = liberty.simulate(cell, CORNER, liberty.EXTRACTED / f"{name}.spice",
                                      folder / f"{share}" / f"{index}", first_column(case)[:slews])
        found.update({(index, identity): result for identity, result in results.items()})
    return found


def differences(coarse, fine):
    return {key: max(abs(coarse[key][figure] - fine[key][figure]) / fine[key][figure]
                     for figure in ("delay", "slew")) for key in fine}


@pytest.mark.parametrize("name,pin,output", [("bbs_inv_1", "A", "Y"), ("bbs_ha0_1", "B", "CO")])
def test_half_the_step_moves_no_figure_by_one_percent(name, pin, output, tmp_path, monkeypatch):
    """The fastest slew at the least load, and the slower slews after it, where the
    output of bbs_ha0_1's inner inverter stays fast."""
    cases = [case for case in liberty.cases(build.description(name))
             if (case.pin, case.output) == (pin, output)]
    chosen = runs(name, cases, tmp_path, monkeypatch, liberty.STEPS_PER_RAMP)
    halved = runs(name, cases, tmp_path, monkeypatch, 2 * liberty.STEPS_PER_RAMP)
    worst = max(differences(chosen, halved).values())
    assert worst <= 0.01


def test_a_fixed_ten_picosecond_step_is_too_coarse(tmp_path, monkeypatch):
    """The comparison above would see the fixed step that the characteriser once had."""
    cases = liberty.cases(build.description("bbs_inv_1"))
    halved = runs("bbs_inv_1", cases, tmp_path, monkeypatch, 2 * liberty.STEPS_PER_RAMP, slews=1)
    monkeypatch.setattr(liberty, "step_time", lambda slew: 0.01)
    fixed = runs("bbs_inv_1", cases, tmp_path / "fixed", monkeypatch, liberty.STEPS_PER_RAMP, slews=1)
    assert max(differences(fixed, halved).values()) > 0.05


def test_a_group_table_is_its_member_run_again(tmp_path):
    """The table that `make lib` wrote for B's arc to S under A = 0, rising, against a
    run of the member that it picked, over the first two slews."""
    cell = build.description("bbs_ha0_1")
    found = liberty.tasks(cell)
    [index] = [n for n, t in enumerate(found) if t.group and t.group.pin == "B" and t.group.output == "S"
               and t.group.when() == "!A" and t.rising]
    path = build.ROOT / "build" / "lib" / "tt" / "bbs_ha0_1" / f"{liberty.part_name(index)}.json"
    part = json.loads(path.read_text())
    [member] = [case for case in liberty.members(cell, found[index]) if case.label() == part["member"]]
    assert dict(member.state) == {"A": False}
    points = liberty.table_points(member, "t")[:2 * len(liberty.LOADS)]
    results, _ = liberty.simulate(cell, CORNER, liberty.EXTRACTED / "bbs_ha0_1.spice", tmp_path, points)
    for identity, _, slew, load in points:
        i, j = liberty.SLEWS.index(slew), liberty.LOADS.index(load)
        assert part["delay"][i][j] == results[identity]["delay"]
        assert part["slew"][i][j] == results[identity]["slew"]


def test_parts_join_the_same_however_many_ran(tmp_path):
    """bbs_inv_1's parts at tt run one after another and side by side, and their joined
    tables agree to the byte."""
    from concurrent.futures import ProcessPoolExecutor
    cell = build.description("bbs_inv_1")
    names = [liberty.part_name(index) for index in range(len(liberty.tasks(cell)))]
    for name in names:
        liberty.run_cell("bbs_inv_1", "tt", tmp_path / "one", name)
    with ProcessPoolExecutor(max_workers=4) as pool:
        list(pool.map(liberty.run_cell, ["bbs_inv_1"] * len(names), ["tt"] * len(names),
                      [tmp_path / "four"] * len(names), names))
    joined = []
    for folder in ("one", "four"):
        parts = [json.loads((tmp_path / folder / "tt" / "bbs_inv_1" / f"{name}.json").read_text())
                 for name in names]
        joined.append(json.dumps(liberty.tables(cell, CORNER, parts), sort_keys=True))
    assert joined[0] == joined[1]
