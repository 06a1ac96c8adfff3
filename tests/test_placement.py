import itertools

import pytest

from bbs import build, logic, placement

CARRY = build.description("bbs_csc0_1")
STAGES = logic.stages(CARRY)
RECORDED = build.sizing_record("bbs_csc0_1")["placement"]

# A placement of bbs_csc0_1 that wires, as a fixed case.
ROWS = {"nmos": "R Y.1.0.0 O:Y Y.0.0.0 I ~ I Y.0.1.0 R . .",
        "pmos": "R Y.0.1.0 I ~ I Y.0.0.0 O:Y Y.1.0.0 I Y.1.1.0 R"}


@pytest.mark.parametrize("rows", [RECORDED, ROWS], ids=["recorded", "case"])
def test_placement_reads_back_and_wires(rows):
    plan = placement.decode(rows, STAGES, {})
    assert placement.encode(plan) == rows
    wired = placement.wire(plan, build.ROUNDS)
    assert wired is not None
    gates, _ = placement.gate_groups(wired)
    for net in ("T0", "CI", "G0"):
        assert net in gates.values()
    assert all(net in ("T0", "CI", "G0") for net, _ in wired.pads.values())


def edited(kind, old, new, count=1):
    rows = dict(ROWS)
    assert old in rows[kind]
    rows[kind] = rows[kind].replace(old, new, count)
    return rows


@pytest.mark.parametrize("rows, message", [
    (edited("nmos", "Y.0.0.0", "Y.0.1.0"), "Y', 'nmos', 0, 1, 0"),
    (edited("pmos", "Y.1.0.0", "Y.3.0.0"), "is no device of stage Y"),
    (edited("nmos", "O:Y", "O:Z"), "cannot read 'O:Z'"),
    (edited("nmos", "R Y.1.0.0", "I Y.1.0.0"), "not between the contacts or devices of its chain"),
    (edited("pmos", "Y.0.0.0 O:Y", "Y.0.0.0 R"), "not between the contacts or devices of its chain"),
    (edited("nmos", "R . .", "R . . . ."), "differ in length"),
    ({"nmos": ROWS["nmos"]}, "gives rows nmos and pmos"),
    (edited("nmos", "Y.1.0.0", "~"), "leaves out"),
    (edited("nmos", "Y.1.0.0", "Y.1.0.1"), "folds into fewer fingers"),
])
def test_bad_placements_are_refused(rows, message):
    with pytest.raises(placement.PlacementError, match=message):
        placement.decode(rows, STAGES, {})


def test_no_round_of_negotiation_wires_nothing():
    assert placement.wire(placement.decode(ROWS, STAGES, {}), 0) is None


def test_search_limit_is_reported():
    with pytest.raises(placement.PlacementError, match="none of the first 0 placements"):
        placement.place(STAGES, {}, 1, 1, 0)


def test_alignments_come_narrowest_first():
    nmos = placement.join([next(placement.arrangements(STAGES[0], "nmos", {}))])
    pmos = placement.join([next(placement.arrangements(STAGES[0], "pmos", {}))])
    found = list(placement.align(nmos, pmos, 30))
    widths = [(len(row_n), stretches) for stretches, row_n, _ in found]
    assert widths == sorted(widths)
    for _, row_n, row_p in found:
        for a, b in zip(row_n, row_p):
            if isinstance(a, placement.Gate) and isinstance(b, placement.Gate):
                assert a.net == b.net


def bare(slots):
    """A plan of slots empty slots whose pads only the metal below decides."""
    return placement.Plan(placement.Row([None] * slots), placement.Row([None] * slots))


def pads_at(slots, nets):
    metal = [[None] * slots for _ in range(placement.LEVELS)]
    for slot, net in nets.items():
        metal[placement.PADS][slot] = net
    return metal


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_pads_between_two_foreign_wires_are_refused(first, second):
    metal = pads_at(5, {1: first, 2: second, 3: first})
    gates = {1: first, 3: first}
    # The pad at 3 meets the wire at 2 on its left and nothing on its right, so it
    # moves right; the pad at 1 then must move left.
    assert placement.offsets(bare(5), metal, {1: first, 3: first}, gates) == {1: -1, 3: 1}
    metal[placement.PADS][4] = second
    assert placement.offsets(bare(5), metal, {1: first, 3: first}, gates) is None


@pytest.mark.parametrize("left, right", [("A", "B"), ("B", "A")])
def test_pads_two_slots_apart_never_lean_together(left, right):
    metal = pads_at(7, {1: left, 3: right, 4: left})
    gates = {1: left, 3: right}
    sides = placement.offsets(bare(7), metal, {1: left, 3: right}, gates)
    # The pad at 3 must move left, away from the wire at 4, so the pad at 1 moves
    # left too.
    assert sides == {1: -1, 3: -1}
    metal[placement.PADS][0] = right
    assert placement.offsets(bare(7), metal, {1: left, 3: right}, gates) is None


def test_every_finger_of_a_folded_chain_is_placed():
    fingers = {("Y", "nmos", 0): 2}
    strips = list(placement.arrangements(STAGES[0], "nmos", fingers))
    for tokens in strips:
        gates = sorted((t.device, t.finger) for t in tokens if isinstance(t, placement.Gate))
        assert gates == sorted(itertools.chain(
            ((("Y", "nmos", 0, p), f) for p in range(2) for f in range(2)),
            [(("Y", "nmos", 1, 0), 0)]))

