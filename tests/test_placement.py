import copy
import itertools
import math
from pathlib import Path

import pytest
import yaml

from bbs import build, placement, sizing, template, views
from bbs.placement import Contact, Gate, Plan, Shared, Transistor

ROOT = Path(__file__).resolve().parent.parent

CARRY = build.description("bbs_csc0_1")
RECORD = build.sizing_record("bbs_csc0_1")
DEVICES = placement.transistors(views.devices(CARRY, RECORD))
PORTS = build.ports(CARRY)
RECORDED = RECORD["placement"]

# A placement of bbs_csc0_1 as a fixed case, its NMOS row one column in from the left.
ROWS = {"nmos": ". . C:Y Y_N00 S:Y_n0_1 Y_N01 C:VSS Y_N10 C:Y",
        "pmos": "C:VDD Y_P01 S:Y_p0_1 Y_P00 C:Y Y_P10 S:Y_p1_1 Y_P11 C:VDD",
        "anchor": "rail rail"}

# An AOI21, Y = !(A & B | C), in the conventional form: the PMOS node P1 joins the
# drains of PA and PB and the source of PC.
AOI = [Transistor("NA", "nmos", "A", "Y", "N1", 400),
       Transistor("NB", "nmos", "B", "N1", "VSS", 400),
       Transistor("NC", "nmos", "C", "Y", "VSS", 400),
       Transistor("PA", "pmos", "A", "P1", "VDD", 600),
       Transistor("PB", "pmos", "B", "P1", "VDD", 600),
       Transistor("PC", "pmos", "C", "Y", "P1", 600)]
AOI_PORTS = {"A", "B", "C", "Y", "VDD", "VSS"}


@pytest.mark.parametrize("rows", [RECORDED, ROWS], ids=["recorded", "case"])
def test_placement_reads_back(rows):
    assert placement.encode(placement.decode(rows, DEVICES, PORTS)) == rows


def test_case_decodes_to_its_tokens():
    plan = placement.decode(ROWS, DEVICES, PORTS)
    assert plan.slots == 9
    assert plan.nmos[:2] == [None, None]
    assert plan.pmos[1] == Gate("Y_P01", "G0")


def edited(kind, old, new):
    rows = dict(ROWS)
    assert old in rows[kind]
    rows[kind] = rows[kind].replace(old, new, 1)
    return rows


@pytest.mark.parametrize("rows, message", [
    (edited("nmos", "Y_N10", "Y_N99"), "cannot read 'Y_N99' at slot 7 of the nmos placement"),
    (edited("nmos", "Y_N10", "Y_P10"), "Y_P10 at slot 7 is placed twice or in the wrong row"),
    (edited("nmos", "C:VSS Y_N10", "C:Y Y_N10"),
     "nmos device Y_N01 at slot 5 is not between diffusion of Y_n0_1 and VSS"),
    (edited("nmos", "C:Y Y_N00", "C:Y Y_N00 . ."), "differ in length"),
    (edited("nmos", "C:VSS Y_N10 C:Y", "C:VSS . ."), r"the nmos placement leaves out \['Y_N10'\]"),
    (edited("nmos", "C:VSS", "S:VSS"), "net VSS at slot 6 of the nmos placement needs a contact"),
    (edited("pmos", "C:VDD", "C;VDD"), "cannot read 'C;VDD' at slot 0 of the pmos placement"),
    (edited("pmos", "Y_P01", "C:Y"), "cannot read 'C:Y' at slot 1 of the pmos placement"),
    ({"nmos": ROWS["nmos"]}, "gives rows nmos and pmos"),
    ("nmos pmos", "gives rows nmos and pmos"),
    (dict(ROWS, pmos=None), "the pmos row of the placement is not text"),
])
def test_bad_placements_are_refused(rows, message):
    with pytest.raises(placement.PlacementError, match=message):
        placement.decode(rows, DEVICES, PORTS)


@pytest.mark.xfail(strict=True, reason="decode checks the nets of contacts beside gates "
                                       "only, so a lone contact of an unknown net passes")
def test_lone_contact_of_an_unknown_net_is_refused():
    with pytest.raises(placement.PlacementError):
        placement.decode(edited("nmos", ". .", "C:ZZ ."), DEVICES, PORTS)


def test_contacted_nets_of_the_carry_box():
    assert placement.contacted(DEVICES, PORTS) == {"CI", "G0", "T0", "VDD", "VSS", "Y"}


def test_chains_of_the_carry_box():
    joined = placement.contacted(DEVICES, PORTS)
    assert placement.chains(DEVICES, "nmos", joined) == [
        [Contact("Y"), Gate("Y_N00", "T0"), Shared("Y_n0_1"), Gate("Y_N01", "CI"), Contact("VSS")],
        [Contact("Y"), Gate("Y_N10", "G0"), Contact("VSS")]]
    assert [len(tokens) for tokens in placement.chains(DEVICES, "pmos", joined)] == [5, 5]


def test_node_of_three_devices_is_contacted():
    joined = placement.contacted(AOI, AOI_PORTS)
    assert joined == AOI_PORTS | {"P1"}
    assert placement.chains(AOI, "pmos", joined) == [
        [Contact("P1"), Gate("PA", "A"), Contact("VDD")],
        [Contact("P1"), Gate("PB", "B"), Contact("VDD")],
        [Contact("Y"), Gate("PC", "C"), Contact("P1")]]
    assert placement.chains(AOI, "nmos", joined) == [
        [Contact("Y"), Gate("NA", "A"), Shared("N1"), Gate("NB", "B"), Contact("VSS")],
        [Contact("Y"), Gate("NC", "C"), Contact("VSS")]]


def test_loop_with_no_contacted_net_is_refused():
    loop = [Transistor("X0", "nmos", "A", "N1", "N2", 400),
            Transistor("X1", "nmos", "B", "N2", "N1", 400)]
    with pytest.raises(placement.PlacementError,
                       match="nmos devices X0, X1 form a loop with no contacted net"):
        placement.chains(loop, "nmos", placement.contacted(loop, {"A", "B"}))


def test_arrangements_are_the_narrowest():
    chains = placement.chains(AOI, "pmos", placement.contacted(AOI, AOI_PORTS))
    every = [placement.join([placement.reverse(c) if flip else c for c, flip in zip(order, flips)])
             for order in itertools.permutations(chains)
             for flips in itertools.product((False, True), repeat=len(chains))]
    found = placement.arrangements(chains)
    assert found
    assert {len(row) for row in found} == {min(len(row) for row in every)} == {7}
    assert max(len(row) for row in every) > 7


def test_candidates_come_narrowest_first():
    found = list(placement.candidates(DEVICES, PORTS, 2, 40))
    assert len(found) == 40
    costs = [placement.cost(plan.nmos, plan.pmos, 0)[:3] for plan in found]
    assert costs == sorted(costs)
    assert [plan.slots for plan in found] == [cost[0] for cost in costs]
    assert costs[0][0] == 9 and costs[-1][0] > 9
    assert len(list(placement.candidates(DEVICES, PORTS, 2, 3))) == 3


def test_candidates_place_every_device_once():
    for plan in placement.candidates(AOI, AOI_PORTS, 1, 10):
        again = placement.decode(placement.encode(plan), AOI, AOI_PORTS)
        assert again == plan


@pytest.mark.parametrize("count", [1, 2])
def test_opened_adds_two_empty_slots_at_a_break(count):
    plan = Plan([Contact("Y"), Gate("NC", "C"), Contact("VSS"), None, Contact("Y")],
                [Contact("Y"), Gate("PC", "C"), Contact("P1"), None, Contact("P1")])
    breaks = [wider for wider in placement.opened(plan, count) if wider.slots == plan.slots + 2 * count]
    # Breaks at the ends and at slot 3
    assert len(breaks) == {1: 3, 2: 3}[count]
    for wider in breaks:
        for kind in placement.KINDS:
            row = wider.row(kind)
            assert row.count(None) == plan.row(kind).count(None) + 2 * count
            assert [t for t in row if t is not None] == [t for t in plan.row(kind) if t is not None]


def test_opened_splits_a_join_between_gates():
    plan = Plan([Contact("VSS"), Gate("NA", "A"), Contact("Y"), Gate("NB", "B"), Contact("VSS")],
                [Contact("VDD"), Gate("PA", "A"), Contact("Y"), Gate("PB", "B"), Contact("VDD")])
    splits = [wider for wider in placement.opened(plan, 1) if wider.slots == plan.slots + 4]
    assert [wider.nmos for wider in splits] == [
        [Contact("VSS"), Gate("NA", "A"), Contact("Y"), None, None, None, Contact("Y"),
         Gate("NB", "B"), Contact("VSS")]]


def lone_contacts(plan):
    return [(kind, slot) for kind in placement.KINDS for slot, token in enumerate(plan.row(kind))
            if isinstance(token, Contact) and not any(
                0 <= side < plan.slots and isinstance(plan.row(kind)[side], Gate)
                for side in (slot - 1, slot + 1))]


def test_opened_keeps_a_gate_beside_every_copy():
    plan = Plan([Contact("Y"), Gate("NC", "C"), Contact("VSS"), None,
                 Contact("VSS"), Gate("ND", "D"), Contact("Y")],
                [Contact("Y"), Gate("PC", "C"), Contact("P1"), None,
                 Contact("P1"), Gate("PD", "D"), Contact("Y")])
    assert lone_contacts(plan) == []
    found = list(placement.opened(plan, 1))
    assert any(wider.slots == plan.slots + 4 for wider in found)
    assert all(lone_contacts(wider) == [] for wider in found)


def test_opened_case_at_its_ends_and_its_contacts():
    plan = placement.decode(ROWS, DEVICES, PORTS)
    found = [placement.encode(wider) for wider in placement.opened(plan, 1)]
    ends = [{**ROWS, **{kind: ". . " + ROWS[kind] for kind in placement.KINDS}},
            {**ROWS, **{kind: ROWS[kind] + " . ." for kind in placement.KINDS}}]
    assert all(end in found for end in ends)
    others = [placement.decode(wider, DEVICES, PORTS) for wider in found if wider not in ends]
    assert all(wider.slots == plan.slots + 4 and lone_contacts(wider) == [] for wider in others)


def test_transistors_refuse_an_unknown_model():
    rows = [("N0", "Y", "A", "VSS", "VSS", "nokit_nmos", 400, 1)]
    with pytest.raises(placement.PlacementError, match="device N0 has model nokit_nmos"):
        placement.transistors(rows)


def folded_devices(name, stages):
    """The devices of a library cell at its starting point, which has one finger in
    every stage, with the chains of some stages in two fingers."""
    cell = build.description(name)
    record = {"cell": name, "devices": copy.deepcopy(sizing.start(cell, template.load()))}
    for device in record["devices"]:
        assert device["fingers"] == 1
        if device["stage"] in stages:
            device["fingers"], device["width"] = 2, round(2 * device["width"], 3)
    return cell, placement.transistors(views.devices(cell, record))


def test_fold_shares_a_contact_and_decodes():
    # The half adder's description before the denser one, whose XOR gives each chain its
    # own S contact.
    described = yaml.safe_load((ROOT / "tests" / "cases" / "probe" / "ha0_today.yaml").read_text())
    cell, devices = folded_devices("bbs_ha0_1", {"S"})
    rows = placement.folded(described, devices)
    plan = placement.decode(rows, devices, build.ports(cell))
    # The S chains of both rows fold over the same slots, four gates in all.
    assert plan.slots == len(described["nmos"].split()) + 8
    assert rows["nmos"].split()[:11] == ["C:B_n", "B_n_N00", "C:VSS", "S_N11_f0", "S:S_n1_1_f0", "S_N10_f0",
                                         "C:S", "S_N10_f1", "S:S_n1_1_f1", "S_N11_f1", "C:VSS"]


def test_fold_beside_a_neighbour_on_both_sides_breaks_the_row():
    rows = {"nmos": "C:VSS N0 C:Y M0 C:VSS", "pmos": "C:Y P0 C:VDD Q0 C:Y", "anchor": "rail rail"}
    devices = [placement.Transistor("N0_f0", "nmos", "A", "Y", "VSS", 300),
               placement.Transistor("N0_f1", "nmos", "A", "Y", "VSS", 300),
               placement.Transistor("M0", "nmos", "B", "Y", "VSS", 300),
               placement.Transistor("P0", "pmos", "A", "Y", "VDD", 300),
               placement.Transistor("Q0", "pmos", "B", "Y", "VDD", 300)]
    found = placement.folded(rows, devices)
    # N0's run starts at the row's end, so its copy goes there and shares VSS.
    assert found["nmos"] == "C:Y N0_f1 C:VSS N0_f0 C:Y M0 C:VSS"
    assert found["pmos"] == ". . C:Y P0 C:VDD Q0 C:Y"
    placement.decode(found, devices, {"A", "B", "Y", "VDD", "VSS"})

    walled = {"nmos": "C:Y M0 C:VSS N0 C:Y M1 C:VSS", "pmos": "C:Y P0 C:VDD Q0 C:Y Q1 C:VDD",
              "anchor": "rail rail"}
    devices = [d for d in devices if d.name != "M0"] + [
        placement.Transistor("M0", "nmos", "B", "Y", "VSS", 300),
        placement.Transistor("M1", "nmos", "C", "Y", "VSS", 300),
        placement.Transistor("Q1", "pmos", "C", "Y", "VDD", 300)]
    found = placement.folded(walled, devices)
    assert found["nmos"] == "C:Y M0 C:VSS N0_f0 C:Y N0_f1 C:VSS . C:Y M1 C:VSS"
    assert found["pmos"] == "C:Y P0 C:VDD Q0 C:Y . . . C:Y Q1 C:VDD"
    placement.decode(found, devices, {"A", "B", "C", "Y", "VDD", "VSS"})


def test_one_finger_rows_come_back_as_they_are():
    cell, devices = folded_devices("bbs_ha0_1", set())
    assert placement.folded(cell["placement"], devices) == dict(cell["placement"])


def test_pairs_of_rows_are_drawn_past_the_limit():
    every = list(placement.options(DEVICES, PORTS))
    gathered = placement.groups(DEVICES, PORTS)
    total = math.factorial(len(gathered)) * math.prod(
        len(placement.arrangements(group[kind]) or [[]]) for group in gathered for kind in placement.KINDS)
    assert list(placement.options(DEVICES, PORTS, total)) == every

    # One under the count of combinations draws, with the same seed each time, pairs
    # that full enumeration also gives, each once.
    drawn = list(placement.options(DEVICES, PORTS, total - 1))
    assert drawn == list(placement.options(DEVICES, PORTS, total - 1))
    keys = [(tuple(n), tuple(p)) for n, p in drawn]
    assert len(set(keys)) == len(keys) <= total - 1
    assert set(keys) <= {(tuple(n), tuple(p)) for n, p in every} | \
        {(tuple(reversed(n)), tuple(reversed(p))) for n, p in every}
    assert len(list(placement.options(DEVICES, PORTS, 3))) == 3
